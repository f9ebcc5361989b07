Design review: cases held against the plan
==========================================

Cases found by reading the plan and the specification, kept here when they held. Each names
the part that answers it and how it is shown. The review table of the findings R1 to R13 is
doc/review-table.md. Findings R14 to R20 (the review of the first circuit) are not entered in
either table yet; their fixes and runs are in doc/notes/ (tf_cmp-second-state-and-cold-bias.md,
tf_trim-reach.md, tf_split-head-headroom.md, tf_bias-power-up-dead-state.md, unit-collapse.md,
ci-sweep-cost.md) and in signoff/pending.

Case 1: the delay steps could not separate t0 and q
---------------------------------------------------

Held. The model's step delay is t0 + q/|I_od|. With every step ending 2 uA past the threshold,
one delay fits any pair on the line t0 + q/2 (8 ns is t0 = 8 ns, q = 0, or t0 = 2 ns,
q = 12 uA ns). On a sine the two differ: a ramp of slope S adds sqrt(2q/S), which is 5.6 ns at
mid-scale (0.75 uA/ns) and 9.4 ns at the end thresholds (0.27 uA/ns), about 0.9 dB of SNDR
against a 0.1 dB margin; and no row measured q.

Answer: the delay bench (benches/delay.py) steps every slice from 2 uA before its own threshold
to 0.8, 2 and 8 uA past it, in both directions, fits t0 and q per slice and direction by least
squares (tfmeas.delay.fit_t0_q, with known-answer tests), and prints t0, q and the fit's rms
error per slice and direction. The project's own row delay_charge holds the largest q to the
SNDR budget's 6 uA ns at every corner and temperature. Shown at tt, 27 C (schematic, trim code 4,
`signoff sim signoff/tatflash.toml delay --corner tt --at temp=27`, 2026-12-24): q 1.47 to
2.41 uA ns over the 15 slices and both directions (largest: slice 0 rising, t0 5.43 ns), t0
3.37 to 5.43 ns, fit error at most 0.42 ns rms. In the whole sign-off run of the same day the
largest q was 2.1 to 2.6 uA ns at tt and ff_hot and 6.75 uA ns at ss_cold, -10 C, so the row
delay_charge stands in signoff/pending as missed there; the fit error reached 0.55 ns rms. The
model bench, which must use the same steps, is not built yet (pending).
