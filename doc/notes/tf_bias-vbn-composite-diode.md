# tf_bias: stacked VBN diode gave +9 % on every reference

Cause: the first VBN diode was 64 unit instances (W/L = 1/2) as 16 parallel strings of 4 in
series, fed by IREF at scale 1. A series string is not the same as one unit of 4x the length:
the stacked devices sit at other Vds and Vsb, and the effective L = 8 um has another threshold than
L = 2 um. VBN came out 17 mV high (0.767 V against 0.750 V), and every reference unit carried
2.18 uA instead of 2.00 uA.

Run that showed it: the DC deck of bias + splitter + 15 slices at tt, X = 0.9 V: reference error
+0.92 uA at slice 0 up to +6.08 uA at slice 14.

Fix: the VBN diode is now 64 parallel units, each exactly the reference unit (W/L = 1/2 at 2 uA under
a W/L = 1/0.5 cascode at gate VCN), fed by a 16x copy of IREF (128 cascoded 1 uA PMOS units from
VBP). With the bench's 10 MOhm removed the reference error is then 0.003 uA at slice 14 (tt).
The copy chain now carries its own mismatch (see doc/design-mirrors.md).
