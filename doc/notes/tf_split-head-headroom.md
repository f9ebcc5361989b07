# tf_split: head NMOS in triode (VCN too low, then VGP too low at ss_cold)

Cause 1: with VCN at 0.82 V the head's NMOS mirror devices sat at Vds = 0.07..0.17 V at 60 uA, in
triode, and the 3 mV between the diode's and the output's drains gave -2.0 uA on every branch at
IIN = 60 uA (tt, X = 0.9 V). Fix 1: VCN raised to ~1.1 V (VCN diode W/L = 0.5/16), head cascodes
widened to W/L = 16/0.5.

Cause 2: the output cascode's drain is VGP, which is VDDA minus the PMOS diode's Vsg: 0.29 V at
ss_cold, 1.62 V, IIN = 60 uA. Under VCN the head's internal drains sat at 0.35 V, above VGP, so the
output cascode left saturation: -2.0 uA at IIN = 60 uA (ss_cold). Fix 2: a local cascode bias VCH
(~0.95 V at tt, 1 uA units into W/L = 1/20 diodes) puts the head's drains at ~0.23 V; the branch
and PMOS diode devices widened to W/L = 16/0.5 (VGP >= 0.32 V at ss_cold); head NMOS units
W/L = 6/0.5. After the fixes the worst branch error is -0.61 uA (ss_cold, X = 1.05 V, IIN = 60 uA).
