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

RESULTS_MARKER

## Known limits of this version

KNOWN_LIMITS_MARKER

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
