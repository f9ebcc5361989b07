# tf_cmp: XMFB with its gate at VDDA gives a second DC state with X at 0 V

Symptom: in the second cut's first versions (XMFB gate at VDDA, stage 1's pull-up capped at
8-12 uA), a DC sweep that starts at a net current of -60 uA finds X = 0.02 V and A = 0.3-0.4 V,
with V high (the wrong decision). The nfet follower is off (Vgs = A - X of about 0.3 V) and does
not clamp. A transient from -58 uA could either start there or not; a DC sweep from the other side
did not find it: the circuit is bistable at large negative current.

Cause: with X near 0 V, XMFB's Vgs is the whole supply, so its current at a few hundred mV of
Vds is larger than the capped pull-up of stage 1. All of stage 1's pull-up then flows through
XMFB and A cannot rise to X + Vgs of the follower.

Fix: XMFB's gate is now G = X + about 1 V, from a pfet follower (XMLS) biased from the VBC replica.
Its Vgs no longer grows when X falls, so it saturates at a few uA, well under the 12 uA pull-up.
L = 2 is needed for that: L = 1.5 was still bistable (X = 0.02 V at -60 uA at ss_cold and
tt), and so was L = 1 in an earlier sizing. The pull-up was also raised from 8 to 12 uA (three separate 4 uA limiter units).

Runs that showed it: scratch DC sweeps of the candidate cells at tt and ss_cold with 33 reference
units (net -60 uA point), test decks not kept in the project.
