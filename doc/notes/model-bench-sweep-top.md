# The model bench crashed on the trim-MSB fault: a threshold past the sweep's 66 uA

Seen: in the whole `.ci/run` of 5291892 on a clean clone (2026-12-25) the planted fault
trim_msb_2units was not caught: 14 of its 15 model runs printed agree_lsb of 0.19 to 0.26 LSB,
but at ss_cold, sample 5 the bench exited with "slice 14: no upward crossing of 0.81 V in -6 ..
66 uA" at its first sweep (code 0). A run that gives no value is an error, and an error is no
catch, so the faults check failed (SIGNOFF FAIL).

Cause: the fault draws bit 2 as 2 units in place of 4 (m = mult = 2). Code 0 sinks the same
current either way, but the kit's mismatch draws follow the instances, so every slice of the
patched circuit gets another draw; in that one slice 14's threshold at code 0 (about 62 uA
nominal) lay at about 66.3 uA: the coarse first sweep saw it at its last point, and the fine
sweep, which ends at 66 uA, could not bracket it. The clean circuit's draws did not go that far
in the 15 runs, but nothing in the design keeps them below 66 uA.

Fix: every threshold sweep of the model bench runs from -6 to 72 uA (benches/model.py, TOP_UA;
tfbench.Core.thresholds takes the sweep's top). The other benches keep -6 to 66 uA; the model
bench's delay steps stay inside -6 to 66 uA.

Runs after the fix (`signoff sim signoff/tatflash.toml model --corner ss_cold`, 2026-12-25):
the patched copy (tests/faults/trim_msb_2units.patch, `make logic layout`) gave agree_lsb 0.1949
to 0.2581 LSB in all five samples, every run with its figures; the clean tree gave agree_lsb
0.0176 to 0.0251 LSB and sndr_db 24.317 to 24.675 dB, the same as the whole run before the fix.
