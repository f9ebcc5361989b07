# tf_bias: IREF's source resistance took ~1 % of the reference

Cause: the input diode of IREF was a wide-swing NMOS diode (gate on the pin), so the pin sat at
its Vgs, ~0.8 V. The bench's 10 MOhm from the pin to ground (the reference generator's output
resistance) then took ~80 nA of the 8 uA. Every reference unit came out ~1 % low: -0.65 uA at
slice 14 (tt), -0.84 uA (ss_cold), -0.61 uA (ff_hot), X = 0.9 V. A wide device in weak inversion
does not cure it with this kit's nfet_01v8: W/L = 200/1 still needs 0.50 V (tt), 0.55 V
(ss_cold) at 8 uA (vgs_*.sp, scratch op runs).

Fix: a regulated input (flipped voltage follower). The input devices' drains are the pin; a
common-gate nfet XRFB from VBI to the pin, biased by a few uA from a kit poly resistor, holds the
pin at V(nrs) = 0.25 (ss_cold) .. 0.39 V (ff_hot); the same bias current is taken back on the copy
side, so the VBP diode carries IREF alone. Reference error at slice 14 after the fix: see
doc/design-mirrors.md (dc.py runs, X = 0.75 / 0.9 / 1.05 V).

Failure on the way: the first regulated version kept the 4/16 input units and a 1/0.5 regulator.
The pin sat at 0.22 V and the copy's drains at 0.20 V; the units (Vdsat ~0.15 V at 2.4 uA) were
at the edge of saturation, and the 20 mV gave -2.7 uA at slice 14 (tt). Fix: input and copy units
W/L = 16/8 (weak inversion, Vdsat ~0.1 V), the regulator and its bias diode W = 0.55 (the copy
cascodes' current density), the triode device of the bias stack L = 8 (pin ~0.3 V at tt).
