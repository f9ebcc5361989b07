# tatflash

tatflash is a 4-bit current-mode flash ADC on SKY130 (sky130_fd_pr nfet_01v8 and pfet_01v8,
logic on sky130_fd_sc_hd) for the column read-out of an analog in-memory-compute array. It
converts the summed bitline current that you feed into IIN, 0 to 60 uA with a 4 uA LSB, at
40 MS/s, from 1.62 to 1.98 V and -10 to 100 C. Each of its 15 comparators has its own 3-bit trim
current (offset-binary, 8/7 uA step, -4 to +4 uA), which cancels the mirror mismatch that sets
the thresholds of an untrimmed current-mode flash.

What this version holds: the whole converter as transistors (bias, input splitter, 15 slices)
with its logic (tf_logic: conversion, trim registers and the start-up calibration sequencer) on
kit cells; three of its slices (12, 13 and 14) drawn by a gdstk script, DRC and LVS clean and
simulated from their extraction; a real-number model of the comparators and trim DACs whose
parameters come from transistor runs of the same corner and sample, calibrated with the logic's
RTL and converting a sine; the logic's cocotb bench, reset test and stock OpenROAD flow; the
benches that hold it to its specification at three corners, two temperatures and fixed-seed
mismatch; and a datasheet (doc/datasheet.md). What it does not meet yet stands in
signoff/pending (below, Known limits).

## Block diagram

```
 IREF 8 uA --> tf_bias --> VBN VCN (2 uA reference units), VBP VCP (8/7 uA pedestal and trim units), VBC
                 | 8 uA pedestal
 IIN ------------+--> tf_split: NMOS diode (IIN + 8 uA) -> NMOS out (1:N) -> cascoded PMOS diode, gate VGP
                                                                                   | 15 branches
        +------------------------- slice k (k = 0..14) -------------------------------+
        | tf_branch   sources IIN + 8 uA ------------+                                 |
        | tf_refunit  x (5+2k) sink 8 uA + T_k ------+-- node X --> tf_cmp --> V[k]      |
        | tf_trim     sources (c_k - 3.5) 8/7 uA ----+   (held at the trip point)        |
        +------------------------------------------------------------------------------+
        slices 12, 13, 14 drawn together: tf_slice3 (layout/tf_slice3.py)
 V[14:0] --> tf_logic: tf_convert: capture (n) -> resolve (n+1) -> bubble X(N)=V(N)V(N-1)!V(N+1) -> encode -> CODE[3:0] (n+2)
                       tf_cal: trim registers (code 4 after reset, trim port) + sequencer (V[k] from the resolve register)
 T[44:0] (from tf_cal, slice k on T[3k+2:3k]) --> tf_trim x 15, and out to the pins T44..T0
```

Threshold of slice k: T_k = (k + 0.5) LSB = 2, 6, ..., 58 uA; V[k] = 1 when IIN is above it.
A higher trim code lowers the threshold; code 4 (the reset value) sources +4/7 uA.

## Using it

The top level is `tatflash` in cells/tatflash.spice. Its pins:

| pin | what you connect |
|---|---|
| VDDA, VSSA | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | logic supply (the same range) |
| IIN | the column current, 0 to 60 uA, flowing into the pin (the pin sits at about 0.8 V) |
| IREF | an 8 uA reference current into the pin (the pin sits at 0.25 to 0.39 V) |
| CLK | 40 MHz conversion clock |
| RST_N | asynchronous reset, active low: clears the logic, CODE = 0, every trim code 4 |
| CAL_START | a rising edge starts (or restarts) the calibration; a level held high starts one run |
| TRIM_WE, TRIM_ADDR3..TRIM_ADDR0, TRIM_WDATA2..TRIM_WDATA0 | trim port: at a clock edge with TRIM_WE = 1, slice TRIM_ADDR (0 to 14) takes TRIM_WDATA; ignored while CAL_BUSY |
| CODE3..CODE0 | the output code |
| CAL_BUSY, CAL_IDX3..CAL_IDX0 | outputs: calibration running, and the slice being searched (15 when idle) |
| T44..T0 | outputs: the trim codes in use, slice k on T[3k+2:3k], MSB first; code 4 after reset |

The input node is itself a feedback loop: the NMOS input diode XND in tf_split has its gate on
IIN, and its drain returns to IIN through its two cascodes XNDC and XNDC2. This loop is lightly
damped at low IIN, so a small step at IIN = 0 overshoots, more so with less capacitance on IIN
than the 200 fF of the benches.

CODE for the input present at capture edge n is valid after edge n+2 (two clocks of latency).
To calibrate: raise CAL_START; two clock edges later CAL_BUSY rises with CAL_IDX = 0. While
CAL_BUSY is high, hold IIN at the ideal threshold (k + 0.5) x 4 uA of slice k = CAL_IDX and step
it when CAL_IDX changes: 29 clocks a slice, 435 clocks (10.9 us at 40 MHz) in all (rtl/tf_cal.sv
gives the cycle timing). Each slice ends at the largest code whose threshold is at or above its
ideal, else code 0. Codes can also be written through the trim port. doc/datasheet.md has the
pins, conditions, timing and every figure with its source.

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys with read_slang,
Icarus Verilog, the sky130A kit under PDK_ROOT, and the `signoff` command; Python packages from
requirements.txt):

    make typ     # main job: synthesises the logic, draws the slices, runs the staircase at typical and prints the 32 codes
    make test    # the tests: measurement code and the model (pytest), the logic's Icarus self-check on its RTL and netlist

More targets: `make corners` (the whole sign-off: every corner, every mismatch sample, the drawn
block extracted), `make layout` (the GDS of the drawn slices into build/layout/), `make
crossings` (each block's shortest bench at five more corners, outside CI; doc/crossings.md),
`make tables` (gm/ID tables of the kit's devices), `make slices` (regenerates
cells/tf_slices.spice), `make model` (the model bench at typical, its five mismatch samples, with
its figures), `make model-step` (the model's SNDR again at half its input time step),
`make flow` (the logic through the stock OpenROAD flow; doc/logic-flow.md), `make
datasheet-plots` (the datasheet's PNGs from a whole sign-off's outputs).

`signoff` is a tool the project needs: it must be installed on the machine. It runs the benches
at every corner and judges every figure against the specification's limits
(signoff/tatflash.limits.toml). Its last line is the verdict, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending, which CI
prints. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then
`signoff run` on every configuration in signoff/.

## Results

From the whole `.ci/run` on a clean clone of commit eb958a9 (2026-12-25, 8 cores, 217.2
CPU-minutes of user time, 46 min 35 s of wall time; doc/ci-budget.md): tatflash SIGNOFF OPEN,
every row that failed on signoff/pending (startup_bias alone); tf_slice3 SIGNOFF PASS; the four
planted faults caught. Transistor figures are from ngspice on the schematic, with slices 12 to
14 simulated from the extraction of their layout (C only) and the 12 undrawn slices carrying the
drawn slices' extracted loads as estimates; model figures from the real-number model, whose
parameters the model bench takes from transistor runs of the same corner and sample. Trim code 4
(untrimmed) unless the row says trimmed. Mismatch: 10 fixed-seed samples a corner for the trim
rows, 5 for tempco and the model, 3 for start-up. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-10 C, passives high), ff_hot (ff, 1.98 V, 100 C, passives low); rows with temperatures run each
corner at -10, 27 and 100 C (or -10 and 100). doc/datasheet.md gives each figure with its source.

| figure | limit | result (worst, where) | source | trimmed? |
|---|---|---|---|---|
| staircase.codes_ok | = 32 | 32 of 32 at tt, ss_cold and ff_hot (the deck carries the logic that acts: pending staircase_logic) | schematic | code 4 |
| delay.t_dec_ns | <= 10 ns (stretch 7) | 8.12 ns (ss_cold, 100 C); 5.24 to 8.12 over the 9 runs; stretch missed in 2 | schematic, slices 12 to 14 extracted | code 4 |
| delay.q_max_uans (own row) | <= 6 uA ns | 1.91 uA ns (ss_cold, -10 C) | schematic | code 4 |
| delay.th_dev_lsb (own row) | <= 0.3 LSB | 0.228 LSB (ss_cold, -10 C) | schematic | code 4 |
| trim.dnl_lsb | <= 0.5 LSB | 0.306 LSB (tt, sample 1); 0.183 to 0.306 over 30 runs | schematic | trimmed |
| trim.inl_lsb | <= 0.5 LSB | 0.326 LSB (ff_hot, sample 9); met in all 30 runs | schematic | trimmed |
| trim.span_lsb | >= 0.8 LSB | 0.92 LSB (ss_cold, sample 5); met in all 30 runs | schematic | trim reach |
| trim.dnl_raw_lsb | stretch <= 0.5 | missed, 0.41 to 1.04 LSB | schematic | untrimmed |
| tempco.inl_cold_lsb / inl_hot_lsb | <= 0.75 LSB | 0.343 / 0.377 LSB (15 runs) | schematic | trimmed at 27 C |
| startup.wrong_outputs | = 0 | 0 in all 18 runs, judged against each slice's own threshold at code 4; against the ideal thresholds 6 in sample 3 (slice 0's untrimmed threshold below 0 uA) | schematic | code 4 |
| startup.bias_err_pct | <= 5 % | missed: 2.74 to 8.24 % (8 of 18 runs over 5 %), the comparators' idle currents (the bias block's own currents 1.17 to 3.73 %) (pending startup_bias) | schematic | code 4 |
| stability.pm_deg | >= 45 deg | 53.1 deg (slice 0's comparator, ss_cold); IREF regulator 67.7 deg or more, VCP generator 71.2 or more; these three loops only, not the input node's (under the pin table) | schematic | code 4 |
| power.total_mw | <= 5 mW | 3.35 mW at tt, IIN = 30 uA (logic 0.069 mW, low: taken on the kit's plain cell SPICE, without the cells' junction and wiring capacitance, pending logic_junction_areas), with tf_logic whole | schematic | code 4 |
| model.agree_lsb | <= 0.1 LSB | 0.037 LSB (ff_hot, sample 3); 0.014 to 0.037 over 15 runs | model against schematic | calibrated codes |
| model.sndr_db | >= 24.0 dB | 24.76 dB; 24.76 to 25.10 over 15 runs; SFDR 34.9 to 38.1 dB, ENOB 3.82 to 3.88, SNDR at 19.9 MHz 21.9 to 22.9 dB (printed, no row) | model | calibrated |
| logic.failures | = 0 | 0 of 3724 checks (cocotb on Icarus around the model) | RTL | |
| reset.unknown_outputs | = 0 | 0 of 54 output bits, on the RTL and on the synthesised netlist | RTL, netlist | |
| flow.setup_slack_ns / hold_slack_ns | >= 0 ns | 9.33 ns / 0.132 ns, worst of the slow and fast corners with a 5 % derate | routed logic | |
| flow.violations | = 0 | 0 (detailed-route DRC, antenna, unrouted) | routed logic | |
| planted faults | each fails its row | no_pedestal (staircase_typ: 2 of 32), trim_msb_2units (model_agreement: 0.175 to 0.265 LSB in all 15 runs), bubble_no_inversion (logic_bench: 104 failures), missing_via (tf_slice3's lvs): each caught | | |

The drawn block alone (signoff/tf_slice3.toml: drc, lvs, pex, decision delay of slices 12 to 14
with their real neighbours; SIGNOFF PASS in the same whole run): hand placement at a 26.1 um
column pitch, 83.7 x 118.1 um (9,959 um2), X carries 42.6 to 43.4 fF of wiring, the comparators'
stage nodes A 9.3, S2 3.8, Q0 2.5, V 1.2 fF (doc/notes/layout-column-pitch.md). Decision delay,
nominal devices, code 4, in ns, extracted (whole run of eb958a9):

| corner | -10 C | 27 C | 100 C |
|---|---|---|---|
| tt | 5.14 | 5.45 | 6.82 |
| ss_cold | 5.83 | 6.19 | 7.79 |
| ff_hot | 4.82 | 5.09 | 6.33 |

The 12 undrawn slices carry the drawn slices' extracted loads (tf_cmp_wired and Cwx, written by
tools/gen_slices.py from the extraction).

![layout of tf_slice3](doc/layout-tf_slice3.png)

## Known limits of this version

- tf_cmp departs from the specified class-AB complementary comparator: four attempts did not hold
  at ss, 1.62 V, -10 C (doc/notes/tf_cmp-class-ab-attempts.md; pending cmp_topology); the kept
  third cut has its units resized for an offset of 0.11 to 0.16 uA sigma, and carries 44 uA of
  units against the 40 uA a comparator of the power budget. The trim step is 8/7 uA (0.286 LSB),
  not 1 uA.
- The untrimmed thresholds still spread beyond their budget (dnl_untrimmed 0.41 to 1.04 LSB);
  the trim reaches them in all 30 runs (doc/notes/threshold-mismatch-budget.md).
- The comparators' idle currents inherit the bias chain's error: startup_bias is missed in 8 of
  18 runs (doc/notes/bench-startup-comparator-idle-current.md).
- In the drawn block the reference mirror devices are interdigitated, their cascodes are not; X
  carries 43 fF (30 asked) and the comparator's node A 9.3 fF (3 asked) (pending layout_cascodes,
  cmp_inner_wire_loads).
- The staircase deck carries the logic that acts in it (tf_convert, with the trim registers'
  reset code as ties), not tf_logic whole, which takes 2.2 times as long a run (the transient's
  device evaluation: doc/notes/logic-deck-cost.md; pending staircase_logic); the power deck
  carries tf_logic whole. No ngspice run exercises a calibration on the transistors: calibration
  runs on the model with the logic's RTL.
- CI time: the whole run of eb958a9 took 217.2 CPU-minutes of user time, over the 200
  (doc/ci-budget.md; pending ci_time).
- The logic's kit cell SPICE has no junction areas. tf_bias's regulated IREF input takes its own
  bias (about 1.5 uA) from a kit poly resistor, not from IREF (doc/design-mirrors.md).

## Layout of the repository

- cells/: one block a file, hand-written SPICE with the reasons for the sizes beside the devices
  (tf_slices.spice is generated by tools/gen_slices.py and committed); tf_slice3.spice is the
  drawn block's schematic.
- layout/tf_slice3.py: the gdstk script that draws slices 12 to 14 (`make layout`);
  tools/plot_layout.py makes doc/layout-tf_slice3.png from its GDS.
- rtl/: tf_logic (tf_convert + tf_cal) in SystemVerilog, and rtl/model/tf_model.sv, the
  real-number model; tools/synth_logic.ys (tools/synth_convert.ys for tf_convert alone),
  tools/synth_map.ys, tools/enable_flops.v and tools/netlist_to_spice.py turn them into
  build/logic/*.spice, netlists of the kit's transistor-level cells; doc/design-logic.md.
- flow/: the logic's stock OpenROAD flow by one script (run_flow.sh, config.mk, constraint.sdc,
  sta_final.tcl); doc/logic-flow.md.
- benches/: plain ngspice decks (staircase, power, tf_slice3_delay) and command benches (delay,
  trim, tempco, startup, stability, model; tfbench.py drives one ngspice process a run; Icarus
  benches reset.sh and logic.py with cocotb, flow/run_flow.sh); each one's header defines the
  figures it prints.
- tfmeas/: the project's measurement code, with tests in tests/; tests/faults/: planted faults.
- signoff/: tatflash.limits.toml (the specification's locked limits), tatflash.toml and
  tf_slice3.toml (this implementation's configurations) and pending.
- crossings/: the five extra corners of `make crossings`.
- doc/: datasheet.md and its plots (tools/plot_datasheet.py), design_review.rst (the review table
  R1 to R32 and the cases), crossings.md, ci-budget.md, design-comparator.md, design-mirrors.md,
  design-logic.md, logic-flow.md, notes/ (design failures, cause and fix).
