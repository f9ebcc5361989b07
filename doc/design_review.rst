Design review: findings and cases held against the design
=========================================================

The review table has one row for each finding R1 to R32 of the plan's design review (R1 to R13:
review of the plan; R14 to R20: review of the first circuit; R21 to R26: review of the drawn
slices; R27 to R31: review of the re-plan; R32: from that review's own runs): the failing case, its severity,
the fix or the reason for none, the test or run that shows it, and its result now. "Schematic"
means the transistor netlists of cells/ simulated in ngspice with junction areas and estimated
wire loads. Each result names its run; "CI run" is a whole `.ci/run` on a clean clone. The rows R9, R15,
R16, R20 to R23, R25 to R27 and R30 were renewed from the whole run of eb958a9 (the resized
comparator, the drawn block at a column pitch, the start-up bench of R22 and R30); the other
rows' results still name the whole run of 6f296cc, before those changes, and were not renewed.

Review table
------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 24 18 22

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - shown by
     - result now
   * - R1 Bias and supply nets missing from ports
     - tf_slice had no VBP (the trim DAC's gates would float and pour tens of uA into X), tf_cmp
       no bias pin, the logic and the top no VDDA/VDDD split
     - high
     - every bias and supply net is a port: tf_slice_k has VBP VCN VCP VBC, tf_cmp VBC, tatflash
       VDDA VSSA VDDD VSSD
     - the netlists in cells/; benches/power.sp reads VDDA and VDDD apart
     - done; the power bench reads VDDA and VDDD apart: 3.18 mW in all, 0.069 mW of it the logic,
       with tf_logic whole (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices
       12 to 14 extracted))
   * - R2 Plain mirrors copy at unequal drain voltages
     - PMOS branch at Vsd 0.81 V against its diode's 1.1 V at ss_cold, ladder at X against 0.45
       to 0.7 V: about 0.6 LSB systematic at the top slice
     - high
     - cascoded PMOS branches and diode, cascoded ladder units, the VBN diode's drain at a
       replica of X, equal drains in the head (second diode cascode, R17)
     - untrimmed thresholds per corner (trim bench), tempco rows, threshold_code4 (nominal
       devices)
     - built; threshold_code4 (nominal devices, code 4) 0.075 to 0.222 LSB in all 9 delay runs
       (limit 0.3); untrimmed INL up to 1.44 LSB with mismatch (trim bench, 30 runs), which is R9's,
       not the mirrors' (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12
       to 14 extracted))
   * - R3 Latency stated as one clock
     - capture n, resolve n+1, output n+2: a bench aligned at n+1 reads the previous level (2 of
       32 wrong)
     - high
     - latency two clocks everywhere; V(-1) = 1, V(15) = 0 in the bubble logic
     - staircase rows; logic bench cases for codes 1 and 15 (tests/logic)
     - staircase 32 of 32 at tt, ss_cold and ff_hot, the deck carrying the logic that acts
       (tf_convert as transistors, the trim registers' reset code as ties; pending staircase_logic);
       32 of 32 at tt with tf_logic whole (signoff sim, 2026-12-25, doc/notes/logic-deck-cost.md);
       cocotb logic bench 0 failures in 3724 checks, codes 1 and 15 and bubbles at both ends among
       them; tf_logic's Icarus self-check 8149 of 8149 on the RTL and on its netlist (whole .ci/run
       on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R4 Decision delay about the ideal threshold
     - at code 4 one direction gets 0.7 uA of overdrive instead of 2 uA; a slice 1.5 uA off
       never crosses
     - high
     - each slice's own threshold by DC sweep first, steps of +-2 uA about it, every slice, both
       directions; a missing crossing fails
     - delay bench (decision_delay, every corner, -10/27/100 C)
     - decision_delay met at every corner and temperature: 5.93 to 9.54 ns, worst at ss_cold, 100 C
       (slice 14's far step 0 -> T'+2 uA, the drawn block extracted); the 7 ns stretch missed in 5
       of 9 runs (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12 to 14
       extracted))
   * - R5 Recovery from a far input never measured
     - a 60 -> 0 uA column step drives X toward a rail; neither the 2 uA steps nor the staircase
       exercise it
     - high
     - far steps 0 -> T'+2 and 60 -> T'-2 uA in the delay bench; X held near the trip by fixed-
       bias replica clamps (tf_cmp)
     - delay bench far steps at slices 0, 7, 14 (every drawn slice once drawn)
     - the far steps set the worst delay in every delay run (slice 14's, 9.54 ns at ss_cold, 100 C,
       within 10 ns); the model's recovery term is built from the model bench's own far steps on
       slices 0, 7 and 14, the other slices' read against their excursion: trec up to 2.3 ns at tt,
       2.6 at ss_cold and 4.0 at ff_hot over the 15 model runs (whole .ci/run on a clean clone of
       6f296cc, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R6 Trim sweep could not find the end slices' thresholds
     - slice 0 at codes 6 and 7 trips below 0 uA, slice 14 at code 0 above 60 uA; a failed .meas
       keeps its old value
     - high
     - sweep -6 to 66 uA; the bench fails unless every threshold it sweeps for is found (codes
       0, 7, 4 and 3 on all 15 slices, then the search's trial codes); 'else code 0' in the code
       rule
     - trim bench's found count; tfmeas tests on garbled and missing sweeps
     - every threshold found in all 30 trim runs, 78 to 88 a run; the model bench sweeps to 72 uA,
       since a draw can put slice 14's code-0 threshold past 66 uA (doc/notes/model-bench-sweep-
       top.md) (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12 to 14
       extracted))
   * - R7 Calibration restart with stale codes
     - a held CAL_START restarts every cycle; trial bits on an old code end 0.75 to 1 LSB wrong;
       TRIM_WE during a run corrupts it
     - high
     - rising edge of the registered CAL_START; 000 loaded at a slice's start; TRIM_WE ignored
       while busy
     - cocotb logic bench
     - built (tf_cal); cocotb logic bench 0 failures in 3724 checks: CAL_START held high gives one
       run, a rising edge in mid-run restarts from slice 0, TRIM_WE during a search is ignored,
       slices pre-loaded with 011 end at the model's codes, reset during a calibration; the planted
       fault bubble_no_inversion caught by it (whole .ci/run on a clean clone of 6f296cc, 2026-12-25
       (schematic; slices 12 to 14 extracted))
   * - R8 The model's delay law divides by zero on a sine
     - t0 + q/\|I_od\| is infinite at each crossing of a ramp; SNDR would follow the time step
     - high
     - the integral of \|I_od\| dt from the last sign change reaches q
     - model unit test; SNDR at half the time step
     - built: tf_model's decision when the integral of |I_od| from the last sign change reaches q
       (rtl/model/tf_model.sv); tests/test_tf_model.py (a step against t0 + q/I, a ramp against t0 +
       sqrt(2q/S), zero overdrive, garbled parameter files) pass (whole .ci/run on a clean clone of
       6f296cc, 2026-12-25 (schematic; slices 12 to 14 extracted)); half the input time step moved
       the model's SNDR by at most 0.022 dB at 3.99 MHz and 0.062 dB at 19.9 MHz (make model-step,
       tt, 5 samples, doc/notes/model-time-step.md)
   * - R9 Threshold budget left out shared errors
     - a 4-unit VBN diode gives 2.1 % common scale error; total sigma 0.5 LSB against a 0.875
       LSB reach
     - high
     - VBN diode of 64 units fed by a 16x IREF copy; budget lines shared <= 0.05, head <= 0.10
       LSB sigma, total <= 0.20, 3.4 sigma for 150 draws
     - trim bench untrimmed thresholds per sample; doc/notes/threshold-mismatch-budget.md
     - not met: untrimmed sigma at slice 14 about 2 uA (0.5 LSB) against 0.20 LSB; head NMOS ratio
       1.25 uA, branch 0.98 uA, VBP diode 0.69 uA, PMOS diode 0.45 uA (40 seeds,
       doc/notes/threshold-mismatch-budget.md); five attempts recorded, the fifth kept; after the
       comparator's resize (R21) dnl_trimmed, inl_trimmed and trim_span are met in all 30 runs
       (0.183 to 0.306, 0.212 to 0.326, 0.92 to 0.99 LSB), dnl_untrimmed 0.41 to 1.04 LSB (whole
       .ci/run on a clean clone of eb958a9, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R10 SNDR had no budget
     - a 7.5 LSB-peak sine is 25.3 dB ideal; trim residual, ramp delay spread and skew cost
       about 1.4 dB with q at its limit
     - medium
     - static <= 0.3 dB, dynamic <= 0.9 dB: q <= 6 uA ns, delay spread <= 1 ns rms
     - delay bench t0, q and spread (own row delay_charge); the model's SNDR
     - q 2.08 to 2.80 uA ns (limit 6), delay spread 0.57 to 0.75 ns rms (budget 1 ns) in the 9 delay
       runs; model SNDR 24.22 to 24.85 dB over the 15 model runs (limit 24.0), 25.15 to 25.65 dB
       with the same thresholds and no delay or noise: a dynamic loss of 0.72 to 1.00 dB against the
       0.9 dB budget, over it in some samples, the row met; the ideal for this sine is 25.77 dB, not
       the plan's 25.3 (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12
       to 14 extracted))
   * - R11 CI time counted 69 of 110 runs
     - staircase and power with logic, stability, the drawn block and the fault reruns were
       missing from the count
     - medium
     - only acting logic in transistor decks; one sweep a code; every run timed
     - doc/ci-budget.md
     - doc/ci-budget.md: the whole .ci/run on a clean clone of 5291892 took 182.2 CPU-minutes of
       user time (its faults check failed: the model bench crashed under the trim-MSB fault,
       doc/notes/model-bench-sweep-top.md), inside the 200 and over the 170 a quiet machine should
       read; the green whole run of 6f296cc (the same benches but for the model's sweep range) took
       254.7 on a host that then ran the same delay bench at tt in 501 s of user time against 255 s
       two hours before (pending ci_time); the staircase deck carries only the logic that acts in it
   * - R12 Pedestal fault aimed at the wrong row
     - without the pedestal the delay about the own threshold is no slower; it would fail only
       through a failed measurement
     - medium
     - aimed at staircase_typ, a single tt run
     - [[fault]] no_pedestal (tests/faults/no_pedestal.patch)
     - caught: staircase_typ fails with the patch applied; faults 3 of 3 caught (whole .ci/run on a
       clean clone of 6f296cc, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R13 Staircase at code 4 has little margin
     - levels 2 uA from the thresholds; code 4's +0.5 uA and the systematic error leave 0.7 uA
     - medium
     - \|error + 0.125\| <= 0.3 LSB at code 4 (own row threshold_code4), decided within 20 ns
     - delay bench th_dev_lsb; staircase rows
     - threshold_code4 0.075 to 0.222 LSB (limit 0.3) in all 9 delay runs; staircase 32 of 32 at
       every corner (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices 12 to
       14 extracted))
   * - R14 The comparator starves at ss, 1.62 V, -10 C
     - Vtn + \|Vtp\| about VDDA: stage 1 idled at 1.3 uA instead of 12 uA; decision delay 11.09 ns
       there (limit 10)
     - high
     - every stage's current a count of 4 uA units from VBC; nfet input stages; feedback a kit
       poly resistor (doc/notes/tf_cmp-second-state-and-cold-bias.md); departs from the
       specified class-AB complementary topology (pending cmp_topology)
     - delay rows at every corner and temperature, schematic, then extracted (analog
       configuration of the drawn block)
     - decision_delay met at every corner and temperature (worst 9.54 ns at ss_cold, 100 C, slices
       12 to 14 extracted; the drawn block alone 9.11 ns extracted at ss_cold, 100 C); comparator phase margin 60.8 deg or more at
       the three corners (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic; slices
       12 to 14 extracted))
   * - R15 The comparator's second DC state
     - XMFB's gate followed X + 1.2 V: with X at 0 V it took the whole pull-up; slices 3 to 14
       read 1 at IIN = 0 (CODE 15 for zero input)
     - high
     - clamps on X with gates at fixed replica biases; a feedback that cannot carry more than
       the pull-up: the net current into X falls monotonically with X, one DC solution
     - startup rows (X started at either rail at IIN = 0 and 60 uA, 3 samples, -10 and 100 C);
       trim and tempco runs at -10 C
     - startup: no second DC state and no wrong output in all 18 runs, judged against each
       slice's own threshold (X from either rail at IIN = 0 and 60 uA, power-up with an IIN step
       0 -> 60 -> 0 uA) (whole .ci/run on a clean clone of eb958a9, 2026-12-25 (schematic; slices
       12 to 14 extracted))
   * - R16 Trim reach set by the branch gain
     - reach 3.5 Iu/G_k = 0.864 LSB nominal; 0.797 LSB measured at tt sample 8
     - high
     - Iu = 8/7 uA by unit count (VBP diode of 7 units), sink 3.5 Iu as two ladder units
       (doc/notes/tf_trim-reach.md)
     - trim_span at every corner, 10 samples
     - trim_span 0.92 to 0.99 LSB in all 30 runs (limit 0.8) (whole .ci/run on a clean clone of
       eb958a9, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R17 No headroom under VGP at ss, 1.62 V, top of range
     - VGP about 0.30 V for the head's output cascode and mirror device: the branch read -0.61
       uA at 60 uA
     - medium
     - a second diode-side cascode XNDC2 (gate VCH2) matches the head's drains; VCH lowered so
       VGP - V(no) >= Vdsat + 70 mV (doc/notes/tf_split-head-headroom.md)
     - untrimmed thresholds per corner; trimmed rows; scratch DC runs of the head
     - headroom mean - 3 sigma 57.6 mV at ss, 1.62 V, 66 uA; branch error at 60 uA within 0.6 uA at
       every corner (scratch DC runs, doc/notes/tf_split-head-headroom.md); trimmed INL 0.125 to
       0.455 LSB in all 30 runs (whole .ci/run on a clean clone of 6f296cc, 2026-12-25 (schematic;
       slices 12 to 14 extracted))
   * - R18 The bias block has a self-biased loop
     - VCP sets the cascodes that feed the VBN diode, VBN sets VCP's sinks; its escape rested on
       a 0.2 uA device seen only in scratch runs
     - high
     - a start-up circuit: node su, pulled up by a kit poly resistor and down by VBN and VCN
       units in series, forces the chain on while it carries no current and turns itself off
       (2.7 to 4.4 uA standing); VCP made by a follower from VCPD, where XVCP carries its design
       value by unit count (doc/notes/tf_bias-power-up-dead-state.md, attempts 1 to 9)
     - startup_bias (power-up after 1 us and 100 us ramps, 3 samples, every corner, -10 and 100
       C)
     - startup_bias met in all 18 runs, worst 3.68 % (limit 5); VCP generator's loop 70.9 deg or
       more and the IREF regulator 67.7 deg or more at the three corners (whole .ci/run on a clean
       clone of 6f296cc, 2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R19 A threshold that crosses and falls back is accepted
     - the finder returned -5.96 uA for slices 2 to 14 at ff, -10 C, each bracketed
     - medium
     - a threshold is a single crossing in the sweep's direction, or the measurement fails
       naming the slice
     - tests/test_tfmeas_thresholds.py (rise-fall-rise in both directions)
     - done: the tests pass in CI (200 pytest cases; whole .ci/run on a clean clone of 6f296cc,
       2026-12-25 (schematic; slices 12 to 14 extracted))
   * - R20 CI past its budget
     - 99 minutes on 8 cores, 466 CPU-minutes, 10 runs failing early
     - high
     - units that add at all four terminals as one kit instance with m = mult = N (866 instances
       instead of 2,241; doc/notes/unit-collapse.md); 0.24 uA steps between the 0.08 uA windows;
       a shorter staircase; the drawn block's parallel fingers merged in the command benches; DC
       sweeps under gminsteps=0 maxord=1; the trim bench's sweeps cut to the codes its search
       visits
     - doc/ci-budget.md; the whole .ci/run timed (it prints its CPU time)
     - 866 instances when the units were collapsed (870 in today's schematic); the command benches
       merge the drawn block's fingers (871 instances); the capture flip-flops' D pins drawn as kit
       inverters in the transient benches (doc/notes/bench-flop-load.md: a delay run at tt in 44 %
       of the CPU time); with the model bench's 30 runs, the logic benches and the flow, the whole
       .ci/run took 182.2 CPU-minutes of user time (clean clone of 5291892, 2026-12-25), 254.7 on
       a slowed host (clean clone of 6f296cc, green) and 217.2 (clean clone of eb958a9, green, with
       the start-up bench's threshold sweep and the resized comparator): over the 200 (pending
       ci_time)
   * - R21 The comparator's offset is two to three times its line
     - input and second-stage units of W = 1, L = 0.15 (about 20 mV a unit): 0.44 to 0.65 uA
       sigma over 24 comparators against the 0.2 uA line
     - high
     - input and second-stage units of at least W = 2, L = 0.3, the delay bought back by the
       compact layout (R25)
     - a mismatch run of 24 or more comparators alone at the three corners, then the delay rows
     - done: input and second-stage units W = 2, L = 0.3, pfet units W = 2, L = 1, stage 1 at
       20 uA: 0.106 / 0.121 / 0.156 uA sigma over 60 comparators alone at ss_cold / tt / ff_hot
       (`python3 tools/cmp_char.py offset CORNER --n 60`, seed 1; 0.402 and 0.423 before at
       ss_cold and tt; schematic, 2026-12-25); the drawn block's delay 4.82 to 7.79 ns extracted
       at the nine points (signoff run signoff/tf_slice3.toml, 2026-12-25)
   * - R22 The start-up row counts untrimmed mismatch as a start-up failure
     - every output judged against the ideal threshold: slice 0 of sample 3 rightly reads 1 at
       IIN = 0 (its threshold at code 4 lies below 0 uA) and counts as wrong
     - medium
     - judge each output against its slice's own threshold at code 4 from a DC sweep in the same
       session; print the count against the ideal thresholds beside it
     - startup in sample 3 at every corner
     - done: wrong_outputs 0 in all 18 runs, sample 3 included (slice 0's own threshold at code
       4 below 0 uA there), wrong_ideal 6 in sample 3 beside it (signoff sim startup, the three
       corners, samples 1 to 3, -10 and 100 C, schematic with tf_slice3 extracted, 2026-12-25;
       doc/notes/bench-startup-own-thresholds.md)
   * - R23 The shared threshold error is the head's
     - shared errors 1.45 uA sigma (head 1.25, PMOS diode 0.45, bias chain 0.55) and each slice's
       own 1.14 uA: 1.85 uA against the 0.8 uA budget; sample 10 puts five slices out of reach
     - high
     - the budget re-split by source; head area with boost, N about 8, larger branch and diode,
       static bias chain 4x, reference units 2x, the comparator as R21
     - untrimmed thresholds of the trim bench's 30 runs; a 40-seed run of the front end; rows
       dnl_trimmed and startup
     - not built yet: the front end is as before; dnl_trimmed and startup are met in the whole
       run of eb958a9 (the comparator's smaller offset, R21, and the start-up bench's own
       thresholds, R22), while the untrimmed spread stays over its budget (dnl_untrimmed 0.41 to
       1.04 LSB)
   * - R24 The trim step is 0.286 LSB, not 0.25
     - Iu = 8/7 uA gives a range of +-1.0 LSB and a residual up to 0.286 LSB; bit 2's cascode in
       triode at ss, 1.62 V, -10 C
     - medium
     - Iu back to 1 uA, the reach held by a smaller gain spread, wider X switches
     - trim_span in 30 runs; the step printed per code
     - not built yet: Iu is 8/7 uA
   * - R25 The drawn slices are spread out
     - three slices over 250 x 116 um: X carries 59 to 63 fF, inner nodes 5 to 12 fF; drawing
       adds 2.5 to 3.2 ns
     - high
     - hand placement at a column pitch of 20 to 25 um, X <= 30 fF, inner nodes <= 3 fF,
       interdigitated units and cascodes; the undrawn slices carry the drawn slice's inner loads
     - the extraction's capacitances and the drawn block's delay row
     - partly done: hand placement at a 26.1 um column pitch (25 um before the comparator's
       resize), 83.7 x 118.1 um (9,959 um2 against 29,091); X 42.6 to 43.4 fF (limit 30), A
       9.3, S2 3.8, Q0 2.5, V 1.2 fF, clamp and bias nodes 2.8 to 22.9 fF; extracted delay 4.82
       to 7.79 ns at the nine points (9.40 before), SIGNOFF PASS; cascodes not interdigitated
       (81.7 to 86.9 fF on X and 8.39 ns when they were, scratch); the undrawn slices carry the
       drawn inner loads (tf_cmp_wired) (signoff run signoff/tf_slice3.toml, 2026-12-25;
       doc/notes/layout-column-pitch.md; pending layout_cascodes, cmp_inner_wire_loads)
   * - R26 The comparator is not the specified topology
     - a class-A nfet stage under pfet units with a poly feedback resistor
     - high
     - the quasi-floating complementary pair of R27, the feedback NMOS at a fixed replica gate
       bias, the clamps kept; three recorded attempts if it cannot hold
     - the delay, stability, start-up and trim rows on that cell
     - not met: four recorded attempts at the class-AB stage, none holding at ss, 1.62 V, -10 C;
       the third cut kept with its units resized (R21) (doc/notes/tf_cmp-class-ab-attempts.md;
       pending cmp_topology)
   * - R27 A device level shift cannot bias the complementary pair at every corner
     - the PMOS gate must sit 0.25 V above X at ss_cold and 0.53 V below it at ff_hot; the
       feedback NMOS with its gate at VDDA saturates below the 2 uA overdrive
     - high
     - a quasi-floating PMOS gate; the feedback NMOS with Vov >= 0.2 V at 1.62 V
     - tf_cmp alone at ss_cold and ff_hot, then the delay rows
     - not met: the quasi-floating gate held the pair's idle current, but the feedback NMOS
       reached 0.06 V of overdrive at ss, 1.62 V, -10 C (0.16 V in an isolated p-well) and
       saturated near 1.5 to 2 uA (doc/notes/tf_cmp-class-ab-attempts.md; pending cmp_topology)
   * - R28 A follower-buffered PMOS diode fails at ff_hot and rings at ss_cold
     - drain a Vgs above VGP: +2.8 to +4.6 uA of branch error at ff_hot, 3.3 deg at 60 uA
     - high
     - a regulated diode holding the drain within about 50 mV of a replica of X's trip, its
       pole placed
     - a DC run of the split at three corners; stability with the loop at 0 and 60 uA
     - not built yet: tf_split has no regulated PMOS diode
   * - R29 Area alone does not close the threshold budget inside the front end's delay
     - the best head read 0.47 uA with the front end at 5.3 to 5.9 ns; 4x branch area took it
       from 4.2 to 11.3 ns at N = 4
     - high
     - a measured grid (N 8 to 16, branch area 1 to 4x, with and without the regulated diode and
       input), the budget set on a point of it
     - the grid in a design note, then dnl_trimmed and decision_delay
     - not built yet
   * - R30 The start-up row cannot see a comparator left dead by the power-up
     - both ramps read only at IIN = 0; bias_err_pct reads only tf_bias and the pedestal
     - medium
     - after each ramp IIN steps 0 -> 60 -> 0 uA in the same transient; each comparator's idle
       current joins bias_err_pct
     - a planted dead bias in one slice, read wrong at least once (while the bench is written)
     - done: IIN 0 -> 60 -> 0 uA after each ramp, every level read; each comparator's idle
       current (XMRP) in bias_err_pct; a dead bias planted in slice 7 on a scratch copy read
       wrong three ways (no own threshold, bias_err_pct 100 %, wrong at 60 uA after both ramps:
       doc/notes/bench-startup-dead-comparator.md); startup_bias then missed (2.74 to 8.24 %
       with the bias copies at 3/3; pending startup_bias)
   * - R31 The re-split budget did not add up
     - lines added in squares to 0.831 uA, not 0.8; "G <= 1.09" the wrong limit at the top slice
     - low
     - lines that add to 0.76 uA; systematic + 3.4 sigma <= 3.446 uA/G, G <= 1.05 at the top
     - the architecture's budget table
     - plan text only; nothing is built to it yet
   * - R32 The mismatch decomposition read the common gain low
     - the scratch deck gave 1.45 to 1.7 % sigma of common gain, the trim bench's own draws 2.4 to
       2.6 %
     - medium
     - find the missing term by switching groups' mismatch off in the trim bench's own deck;
       measure the grid on a deck that reproduces the converter's spread
     - the note's table beside the trim bench's 30 runs
     - not built yet
   * - Stability row claimed every loop; logic share read low
     - input node's XND, XNDC, XNDC2 loop unmeasured; logic cells lack junction and wiring
       capacitance
     - low
     - results tables name the measured loops and call the logic share low
     - README, datasheet
     - documents only

Cases held against the plan
---------------------------

Case 1: the delay steps could not separate t0 and q
---------------------------------------------------

Held. The model's step delay is t0 + q/\|I_od\|. With every step ending 2 uA past the threshold,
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
delay_charge stood in signoff/pending as missed there; the fit error reached 0.55 ns rms. Since
then the comparator was resized (R14) and delay_charge is met in every run: q 2.08 to 2.80 uA ns
in the 9 delay runs of the whole .ci/run on a clean clone of 6f296cc (2026-12-25; schematic,
slices 12 to 14 extracted). The model bench (benches/model.py) takes the same steps from the
shared schedule (benches/tfsteps.py) at each corner and sample, with shorter holds and a 0.5 ns
time-step cap (doc/notes/model-bench-cost.md), and fits t0 and q per slice and direction the
same way: q up to 2.59, 3.05 and 2.67 uA ns at tt, ss_cold and ff_hot over its 15 runs (same
whole run).
