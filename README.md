# tatflash

tatflash is a 4-bit current-mode flash ADC on SKY130 (sky130_fd_pr nfet_01v8 and pfet_01v8,
logic on sky130_fd_sc_hd) for the column read-out of an analog in-memory-compute array. It
converts the summed bitline current flowing into IIN, 0 to 60 uA with a 4 uA LSB, at 40 MS/s,
from 1.62 to 1.98 V and -10 to 100 C. Each of its 15 comparators has its own 3-bit trim current
(offset-binary, 8/7 uA step, -4 to +4 uA), which cancels the mirror mismatch that sets the
thresholds of an untrimmed current-mode flash. In this version the trim pins T44..T0 are driven
from outside; the start-up calibration sequencer that will set them is not built yet.

## Block diagram

```
 IREF 8 uA --> tf_bias --> VBN VCN (2 uA reference units), VBP VCP (1 uA trim / pedestal units), VBC
                 | 8 uA pedestal
 IIN ------------+--> tf_split: NMOS diode (IIN + 8 uA) -> NMOS out (1:N) -> cascoded PMOS diode, gate VGP
                                                                                   | 15 branches
        +------------------------- slice k (k = 0..14) -------------------------------+
        | tf_branch   sources IIN + 8 uA ------------+                                 |
        | tf_refunit  x (5+2k) sink 8 uA + T_k ------+-- node X --> tf_cmp --> V[k]      |
        | tf_trim     sources (c_k - 3.5) uA --------+   (held at the trip point)        |
        +------------------------------------------------------------------------------+
 V[14:0] --> tf_convert: capture (n) -> resolve (n+1) -> bubble X(N)=V(N)V(N-1)!V(N+1) -> encode -> CODE[3:0] (n+2)
 T[44:0] (trim codes, slice k on T[3k+2:3k]) --> tf_trim x 15
```

Threshold of slice k: T_k = (k + 0.5) LSB = 2, 6, ..., 58 uA; V[k] = 1 when IIN is above it.
A higher trim code lowers the threshold; code 4 sources +0.5 uA.

## Results

This version's whole sign-off has not been run yet. Since the run below, the comparator is new
(tf_cmp third cut: bias-set stages, poly feedback, fixed-bias clamps on X; no second DC state),
the trim step is 8/7 uA (VBP diode of 7 units), the splitter head has a second cascode bias
(R17), repeated units are single kit instances (m = mult = N), and X carries a 25 fF wire
estimate. Single runs of the new cells (schematic, `signoff sim`, 2026-12-24) are recorded in
doc/notes/tf_cmp-second-state-and-cold-bias.md (decision delay 5.56 to 7.09 ns over the nine
corner and temperature runs, trim code 4), doc/notes/tf_trim-reach.md (trim span 0.92 to 0.97 LSB
in 7 mismatch runs, trimmed), doc/notes/tf_split-head-headroom.md and doc/crossings.md. The table
below is the last whole run, of the first circuit (commit 0e3b192), kept until the next one.

| figure | limit | result (worst, where) | runs | trimmed? |
|---|---|---|---|---|
| staircase.codes_ok | = 32 | 32 of 32 at tt, ss_cold and ff_hot | staircase | trim pins at code 4 |
| stability.pm_deg (comparators of slices 0 and 14; IREF regulator at IIN = 0, 60 uA) | >= 45 deg | 50.8 deg (ss_cold); 52.6 at tt | stability, 3 corners | code 4 |
| power.total_mw | <= 5 mW | 2.44 mW at tt (analog 2.42, logic 0.02) | power, tt | code 4 |
| delay.t_dec_ns | <= 10 ns (stretch 7) | missed: 11.09 ns (ss_cold, -10 C); 10.05 at ss_cold, 27 C; 7.25 to 8.15 at tt and ff_hot; the run at ff_hot, -10 C failed | delay, 9 runs | code 4 |
| delay.q_max_uans (own row) | <= 6 uA ns | missed: 6.75 uA ns (ss_cold, -10 C); 2.1 to 2.6 at tt and ff_hot | delay | code 4 |
| delay.th_dev_lsb (own row) | <= 0.3 LSB | 0.095 LSB (ff_hot, 27 C); 8 of 9 runs | delay | code 4 |
| trim.dnl_lsb / trim.inl_lsb | <= 0.5 LSB | 0.36 / 0.27 LSB; 27 of 30 runs (3 at ss_cold failed) | trim, 30 runs | trimmed |
| trim.dnl_raw_lsb / trim.inl_raw_lsb | stretch <= 0.5 / printed | 0.90 / 0.97 LSB (missed stretch) | trim | untrimmed |
| trim.span_lsb | >= 0.8 LSB | missed: 0.797 LSB (tt, sample 8); 0.80 to 0.87 in the rest | trim | trim reach |
| tempco.inl_cold_lsb / inl_hot_lsb | <= 0.75 LSB | 0.32 / 0.28 LSB; 9 of 15 runs (6 failed) | tempco, 15 runs | trimmed at 27 C |
| model, logic bench, reset test, flow | | not built yet | | |

What the mismatch runs show: untrimmed, the thresholds sit up to 0.97 LSB from ideal (0.90 LSB
of DNL); the 3-bit trim brings every run that finished within 0.27 LSB of INL and 0.36 LSB of
DNL. The failed runs are tf_cmp's second DC state at -10 C (doc/notes/tf_cmp-hang-cold-mismatch.md),
the first thing to mend.

Threshold figures are read from DC sweeps whose points are 0.08 uA apart about each threshold,
so a threshold moves by up to 0.04 uA (0.01 LSB) from one sweep to another of the same circuit.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys with read_slang,
Icarus Verilog and the sky130A kit under PDK_ROOT):

    make typ     # main job: synthesises tf_convert and runs the staircase at typical, printing the 32 codes
    make test    # the tests: measurement code (pytest), the logic's Icarus bench, the logic netlist

`make check` runs the whole sign-off, `signoff run signoff/tatflash.toml`; CI (`.ci/run`) runs
it after the tests. `signoff` is a tool the project needs: it must be installed on the machine.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed is on the pending list, signoff/pending, which CI prints.

## Known limits of this version

- Corners and mismatch are not closed (milestone 2): the decision delay, the decision charge and
  the trim span miss their limits at some corners or samples, and runs at -10 C fail on tf_cmp's
  second DC state (doc/notes/tf_cmp-hang-cold-mismatch.md).
- The whole `signoff run` takes about 100 minutes on 8 cores, over CI's 30-minute target and
  close to its 120-minute limit (doc/ci-budget.md).
- The logic is synthesised with Yosys and written as a Verilog cell netlist, which
  tools/netlist_to_spice.py turns into SPICE by pin name; Yosys's own write_spice is not used
  because it lists a kit cell's pins in the Liberty's order, not the kit SPICE's
  (doc/notes/logic-spice-pin-order.md). The kit's cell SPICE has no junction areas.
- tf_bias's regulated IREF input takes its own bias (about 1.5 uA) from a kit poly resistor, not
  from IREF (doc/design-mirrors.md).

## Layout of the repository

- cells/: one block a file, hand-written SPICE with the reasons for the sizes beside the devices
  (tf_slices.spice is generated by tools/gen_slices.py and committed).
- rtl/: tf_convert in SystemVerilog. tools/synth_logic.ys and tools/netlist_to_spice.py turn it
  into build/logic/tf_convert.spice, a netlist of the kit's transistor-level cells.
- benches/: plain ngspice decks (staircase, power) and command benches (delay, trim, tempco,
  stability); each one's header defines the figures it prints. The command benches share
  tfbench.py, which parses tf_core once a run and drives one ngspice process (`ngspice -p`)
  through the run's analyses.
- tfmeas/: the project's measurement code (threshold finder, windowed sweep plans, DNL/INL,
  staircase reader, delay extraction and t0/q fit, loop gain), with tests in tests/.
- tools/gmid.py: gm/ID tables of the kit's devices (`make tables`, not committed).
- signoff/: tatflash.limits.toml (the specification's locked limits), tatflash.toml (this
  implementation's configuration) and pending (every row, part and fault not met or not built).
- doc/: design_review.rst (the review table and cases), review-table.md (R1 to R13), crossings.md, ci-budget.md (CI's runs and
  their times), notes/ (design failures, cause and fix), design notes of the blocks.
