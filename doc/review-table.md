# Review table: the findings R1 to R13 and what shows each

One line for each finding of the plan's design review, with the test or run that shows its fix and
its result now. "Schematic" means the transistor netlists of cells/ simulated in ngspice with
junction areas and estimated wire loads; no block is drawn yet. Results are from the runs named
in the README's results table; where a run has not been made, the line says so.

| finding | shown by | result now |
|---|---|---|
| R1 bias and supply nets missing from ports | the netlists: every bias and supply net is a port (tf_slice_k has VBP, VCN, VCP, VBC; tf_cmp has VBC; tatflash has VDDA VSSA VDDD VSSD); benches/power.sp reads both supplies | done: ports in cells/*.spice; power bench prints analog_mw and logic_mw from VDDA and VDDD |
| R2 plain mirrors copy at unequal drain voltages | cascoded branches, diodes and ladder units (cells/tf_branch, tf_refunit, tf_split, tf_bias); trim bench prints untrimmed INL per corner; tempco rows | built (schematic). Untrimmed INL: see the README's table for the runs made; corners and mismatch are milestone 2 |
| R3 latency two clocks | rtl/tf_convert.sv (capture n, resolve n+1, output n+2; V(-1)=1, V(15)=0); tests/logic (Icarus, 56 checks incl. code 1 and code 15 ends); benches/staircase.sp reads CODE two clocks after capture | logic bench 56/56 (RTL and gate level); staircase: see the README's table |
| R4 decision delay about the slice's own threshold | benches/delay.py: DC sweep for T'_k first, +-2 uA steps about it, every slice, both directions, fails on a missing crossing | whole sign-off run (2026-12-24): met at tt and ff_hot (7.25 to 8.15 ns); missed at ss_cold (11.09 ns at -10 C, 10.05 at 27 C); the ff_hot, -10 C run failed (tf_cmp's second DC state); pending decision_delay |
| R5 recovery from a far input | benches/delay.py far steps 0 -> T'+2 and 60 -> T'-2 at slices 0, 7, 14; tf_cmp's class-AB followers clamp X | built; X clamped within about 0.45 V of the trip at +-60 uA (tf_cmp scratch runs, doc/design-comparator.md); model's recovery term not built |
| R6 trim sweep must find every threshold | benches/trim.py sweeps -6 to 66 uA (code 0 at 0.08 uA steps end to end, the other codes windowed about their expected thresholds, a window again about any crossing found outside one) and fails unless all 120 are found, each bracketed by points 0.08 uA apart; tfmeas.thresholds refuses a garbled or missing crossing and tfmeas.sweep a garbled plan (tests/test_tfmeas_thresholds.py, test_tfmeas_sweep.py) | built; unit tests pass; 120 of 120 found in 27 of the 30 mismatch runs of the whole sign-off; the other 3 failed on a comparator reading 1 at the sweep's start (tf_cmp's second DC state, doc/notes/tf_cmp-hang-cold-mismatch.md): the bench refuses them rather than report a threshold |
| R7 calibration restart and stale codes | tf_cal (sequencer) | not built yet (pending: sequencer) |
| R8 model's delay law at a sine | the model's integral law and its unit test | not built yet (pending: model) |
| R9 errors shared by all slices | VBN diode of 64 unit areas fed by a 16x IREF copy; head and branch sizing in doc/design-mirrors.md; trim bench prints untrimmed thresholds per sample | built; whole sign-off run, 10 samples a corner: untrimmed INL up to 0.97 LSB and DNL up to 0.90 LSB, trimmed INL at most 0.27 LSB in the runs that finished; trim span 0.797 LSB in one sample (missed) |
| R10 SNDR budget, q and delay spread | delay bench prints t0, q and fit error per slice and direction, q_max_uans (own row delay_charge, q <= 6 uA ns) and t_spread_ns | delay bench, whole sign-off run: q 2.1 to 2.6 uA ns at tt and ff_hot (met), 6.75 uA ns at ss_cold, -10 C (missed, pending delay_charge); delay spread 0.38 to 1.73 ns rms (1.73 at ss_cold, -10 C, over the 1 ns budget); the model's SNDR is not built yet |
| R11 CI time | doc/ci-budget.md, every run timed | benches made cheaper (doc/notes/ci-time-out.md, ci-out-of-memory.md); the whole sign-off on a clean clone took about 100 minutes on 8 cores: over the 30-minute target, close to the 120-minute limit (doc/ci-budget.md) |
| R12 pedestal fault aimed at staircase_typ | [[fault]] no_pedestal (tests/faults/no_pedestal.patch) fails spec:staircase_typ | caught in the whole sign-off run on a clean clone (2026-12-24): staircase_typ failed with the patch applied, 746 s (doc/ci-budget.md) |
| R13 staircase margin at code 4 | delay bench's th_dev_lsb (own row threshold_code4: |error + 0.125| <= 0.3 LSB at code 4) and the staircase rows | th_dev 0.015 to 0.095 LSB in 8 of 9 runs (the ff_hot, -10 C run failed); staircase 32 of 32 at tt, ss_cold and ff_hot |
