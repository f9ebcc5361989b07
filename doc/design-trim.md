# tf_trim: the 3-bit trim DAC of a slice

Cell: `cells/tf_trim.spice`. The cell keeps a short reason beside each device; its structure and the
longer reasoning, as the cell's header stated them before they moved here, follow (schematic
figures). The reach and the unit current: doc/notes/tf_trim-reach.md; the sink's stack:
doc/notes/tf_trim-sink-stack.md.

## Structure

Ports: VDDA VSSA X VBP VCP VBN VCN T2 T1 T0 (T pins are CMOS levels 0/VDDA).
Net current into X = (c - 3.5) x Iu, c = 4*T2 + 2*T1 + T0, Iu = 8/7 uA (the PMOS unit on VBP,
IREF/7 in tf_bias): a higher code lowers the threshold. Reach about the untrimmed threshold
3.5 x Iu / G_k = 1.0 LSB / G_k (G_k: the branch's gain from IIN, 2..3 % sigma), so that it stays
>= 0.84 LSB in every draw (doc/notes/tf_trim-reach.md).
Binary PMOS sources (4/2/1 cascoded units, each bit one kit instance with m = mult, each a pfet
W=1 L=2 on VBP under its own pfet W=1 L=0.5 cascode on VCP) are steered by a pair of pfet
switches either into X or into DUMP; a fixed sink of 3.5 x Iu = 4 uA pulls from X: two ladder
units (2 uA nfet W=1 L=2 on VBN under W=1 L=0.5 cascodes on VCN), exact by unit count because
the VBN unit is 112/64 = 1.75 PMOS units (tf_bias). Zero trim current is then the midpoint of
codes 3 and 4, as "untrimmed" is defined.
DUMP is held near X's voltage by a self-biased inverter, so a unit sees about the same drain
voltage whether steered or dumped and the switch-over glitch stays small.

## Fixed sink (XMK, XMKC)

3.5 x Iu = 4 uA: two of the ladder's 2 uA units, the same devices as tf_refunit (an odd-length
1.5 uA device tuned at one bias came out 0.07 uA off at tt with the real tf_bias).

## DUMP holder (XMHP, XMHN)

A self-biased inverter (gates and drains on DUMP) sits at its switching point, about VDDA/2 like
X, and sinks the dumped current (0 to 7 Iu = 8 uA), so a unit sees about the same drain voltage
whether steered or dumped and the switch-over glitch stays small.
