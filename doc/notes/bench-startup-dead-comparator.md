# Start-up bench against a comparator with a dead bias: read wrong by both rows

What was planted (a scratch copy of the project, never committed and no CI fault): in
cells/tf_slices.spice, slice 7's comparator with its VBC pin on VSSA
(`Xcmp VDDA VSSA X VSSA V tf_cmp` in tf_slice_7), so that XMRN, the copy of VBC that biases the
whole comparator, carries nothing: VPL, stage 1's and stage 2's loads and both clamp replicas are
off. The rest of the circuit is as built.

Run: `signoff sim signoff/tatflash.toml startup --corner tt --samples 0 -j 1 --out
build/signoff/deadcmp_tt` in that copy, with the bench of commit 3549ab5 (own thresholds from one
upward sweep, IIN stepped 0 -> 60 -> 0 uA after each ramp, the comparators' XMRP currents in
bias_err_pct; its sweep source then had 18 windows, one now: the six tt runs read the same figures
with both), tt at 27 C, nominal devices, schematic with tf_slice3 extracted, 2026-12-25;
73.5 s of user time (/usr/bin/time, the whole command).

What the bench read:

| reading | value |
|---|---|
| own thresholds | not found: "slice 7: output 1.799 V at the sweep's low end (-6 uA) is already at or above 0.9 V"; the command exits 1, so startup and startup_bias both fail (no value) |
| wrong_ideal (printed before the exit) | 4: slice 7 |
| pup_1us and pup_100us, IIN = 0 after the ramp and back at 0 | V[7] = 0, right: the ramps alone see nothing (R30) |
| pup_1us and pup_100us, IIN = 60 uA | V[7] = 0, wrong: the step shows the dead slice |
| xlo_iin0, xhi_iin0 | V[7] = 1, wrong (the X phases start from an operating point, and a dead comparator's output there is whatever its floating stages settle to) |
| xlo_iin60, xhi_iin60 | V[7] = 1, right |
| bias_err_pct | 100.000, set by cmp7 (XMRP of slice 7: 0.0000 uA at every read); the other 14 comparators 3.90 to 3.93 uA; the bias block's six currents within 1.61 % |

So the dead comparator fails the bench three ways: no own threshold (the run exits non-zero),
its XMRP current at 0 (bias_err_pct 100 %), and its output wrong at 60 uA after both ramps. Of
the reads that the bench made before (the ramps at IIN = 0 and the four X phases), only
xlo_iin0 and xhi_iin0 read slice 7 wrong in this run, and its bias figure (the bias block alone)
was 1.61 %; the earlier bench itself was not run on the planted copy.
