# tatflash

tatflash is a 4-bit current-mode flash ADC on SKY130 (sky130_fd_pr nfet_01v8 and pfet_01v8,
logic on sky130_fd_sc_hd) for the column read-out of an analog in-memory-compute array. It
converts the summed bitline current that you feed into IIN, 0 to 60 uA with a 4 uA LSB, at
40 MS/s, from 1.62 to 1.98 V and -10 to 100 C. Each of its 15 comparators has its own 3-bit trim
current (offset-binary, 8/7 uA step, -4 to +4 uA), which cancels the mirror mismatch that sets
the thresholds of an untrimmed current-mode flash.

What this version holds: the whole converter as transistors (bias, input splitter, 15 slices,
conversion logic), three of its slices (12, 13 and 14) drawn by a gdstk script, DRC and LVS clean
and simulated from their extraction, and the benches that hold it to its specification at three
corners, two temperatures and fixed-seed mismatch. What it does not hold yet: the start-up
calibration sequencer that sets the trim codes (you drive the trim pins T44..T0 yourself), the
real-number model, the logic's cocotb bench and its OpenROAD flow, and the datasheet.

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
 V[14:0] --> tf_convert: capture (n) -> resolve (n+1) -> bubble X(N)=V(N)V(N-1)!V(N+1) -> encode -> CODE[3:0] (n+2)
 T[44:0] (trim codes, slice k on T[3k+2:3k]) --> tf_trim x 15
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
| RST_N | asynchronous reset, active low: clears the logic, CODE = 0 |
| T44..T0 | trim codes, slice k on T[3k+2:3k], MSB first, CMOS levels |
| CODE3..CODE0 | the output code |

CODE for the input present at capture edge n is valid after edge n+2 (two clocks of latency).
To trim: for each slice, find the largest code whose threshold is at or above its ideal
(k + 0.5) LSB (else code 0): a 3-bit search from code 0 that keeps a bit while the comparator
still reads 0 with IIN at the ideal threshold, as benches/trim.py does; a sequencer that does
this at start-up is planned, not built.

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys with read_slang,
Icarus Verilog, the sky130A kit under PDK_ROOT, and the `signoff` command; Python packages from
requirements.txt):

    make typ     # main job: synthesises tf_convert, draws the slices, runs the staircase at typical and prints the 32 codes
    make test    # the tests: measurement code (pytest), the logic's Icarus bench, the logic netlist

More targets: `make corners` (the whole sign-off: every corner, every mismatch sample, the drawn
block extracted), `make layout` (the GDS of the drawn slices into build/layout/), `make
crossings` (each block's shortest bench at five more corners, outside CI; doc/crossings.md),
`make tables` (gm/ID tables of the kit's devices), `make slices` (regenerates
cells/tf_slices.spice).

`signoff` is a tool the project needs: it must be installed on the machine. It runs the benches
at every corner and judges every figure against the specification's limits
(signoff/tatflash.limits.toml). Its last line is the verdict, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending, which CI
prints. CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then
`signoff run` on every configuration in signoff/.

## Results

From the whole `.ci/run` on a clean clone of commit 900aaeb (2026-12-25, 8 cores, 160 CPU-minutes):
every run of the tatflash configuration completed; every row that failed is on signoff/pending. Figures are from ngspice on the schematic, with slices 12 to 14 simulated from the
extraction of their layout (C only); the trim pins at code 4 (untrimmed) unless the row says
trimmed. Mismatch: 10 fixed-seed samples a corner for the trim rows, 5 for tempco, 3 for start-up.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, passives high), ff_hot (ff, 1.98 V,
100 C, passives low); rows with temperatures run each corner at -10, 27 and 100 C (or -10 and 100).

| figure | limit | result (worst, where) | trimmed? |
|---|---|---|---|
| staircase.codes_ok | = 32 | 32 of 32 at tt, ss_cold and ff_hot | code 4 |
| delay.t_dec_ns | <= 10 ns (stretch 7) | 9.52 ns (ss_cold, 100 C, slice 14's far step 0 -> T'+2 uA, extracted); 5.91 to 9.52 over the 9 runs; stretch missed in 5 | code 4 |
| delay.q_max_uans (own row) | <= 6 uA ns | 2.80 uA ns (ss_cold, 27 C) | code 4 |
| delay.th_dev_lsb (own row) | <= 0.3 LSB | 0.222 LSB (ff_hot, -10 C) | code 4 |
| trim.dnl_lsb | <= 0.5 LSB | missed in sample 10 at tt (0.658) and ss_cold (0.688 LSB): five slices beyond the trim reach in that draw; 0.137 to 0.398 LSB in the other 28 runs | trimmed |
| trim.inl_lsb | <= 0.5 LSB | 0.455 LSB (ss_cold, sample 10); met in all 30 runs | trimmed |
| trim.span_lsb | >= 0.8 LSB | 0.92 LSB (ss_cold, sample 10); met in all 30 runs | trim reach |
| trim.dnl_raw_lsb | stretch <= 0.5 | missed, 0.44 to 1.11 LSB | untrimmed |
| tempco.inl_cold_lsb / inl_hot_lsb | <= 0.75 LSB | 0.342 / 0.387 LSB (15 runs) | trimmed at 27 C |
| startup.bias_err_pct | <= 5 % | 3.68 % (ss_cold, 100 C; 18 runs) | code 4 |
| startup.wrong_outputs | = 0 | missed: 4 in sample 3 at every corner and temperature (slice 0's untrimmed threshold at about 0 uA in that draw, below 0 at code 4; no start-up state) | code 4 |
| stability.pm_deg | >= 45 deg | 60.80 deg (slice 14's comparator, ss_cold); IREF regulator 67.7 deg or more, VCP generator 70.9 or more | code 4 |
| power.total_mw | <= 5 mW | 3.14 mW at tt, IIN = 30 uA | code 4 |
| planted fault no_pedestal | fails staircase_typ | caught | |
| model, logic bench, reset test, flow | | not built yet (pending) | |

The drawn block alone (signoff/tf_slice3.toml: drc, lvs, pex, decision delay of slices 12 to 14
with their real neighbours; SIGNOFF PASS in the same whole run): area 29,091 um2, X carries 59 to
63 fF of wiring. Decision delay, nominal devices, code 4, in ns, extracted (whole run of 900aaeb) /
schematic (`signoff sim signoff/tf_slice3.toml delay --schematic` on the cells of 4f24669, whose
tf_bias had the 7-unit VBP diode; not rerun):

| corner | -10 C | 27 C | 100 C |
|---|---|---|---|
| tt | 6.29 / 3.80 | 6.59 / 4.02 | 8.24 / 5.22 |
| ss_cold | 7.29 / 4.50 | 7.53 / 4.66 | 9.10 / 5.86 |
| ff_hot | 5.79 / 3.52 | 6.11 / 3.73 | 7.76 / 4.89 |

Drawing adds 2.5 to 3.2 ns, mostly the comparators' inner nodes (doc/notes/layout-x-wiring.md);
the 12 undrawn slices carry no estimate for those nodes (an estimate inside tf_cmp fails the drawn
block's LVS, which refuses ideal elements), so their schematic delays are optimistic (pending
cmp_inner_wire_loads).

![layout of tf_slice3](doc/layout-tf_slice3.png)

## Known limits of this version

- Threshold mismatch is over its budget (doc/notes/threshold-mismatch-budget.md): untrimmed, slice
  14 has about 2 uA (0.5 LSB) of sigma, and in 1 of 10 samples some slices lie beyond the trim
  reach. The head and the branches need re-planning (a larger branch slows VGP).
- tf_cmp departs from the specified class-AB complementary comparator (doc/design-comparator.md).
- In the drawn block the reference mirror devices are interdigitated, their cascodes are not.
- CI time: the whole sign-off uses 160 of its 200 CPU-minutes (whole run of 900aaeb); the model
  bench of the next milestone must fit in the 40 left (doc/ci-budget.md).
- The logic's kit cell SPICE has no junction areas. tf_bias's regulated IREF input takes its own
  bias (about 1.5 uA) from a kit poly resistor, not from IREF (doc/design-mirrors.md).

## Layout of the repository

- cells/: one block a file, hand-written SPICE with the reasons for the sizes beside the devices
  (tf_slices.spice is generated by tools/gen_slices.py and committed); tf_slice3.spice is the
  drawn block's schematic.
- layout/tf_slice3.py: the gdstk script that draws slices 12 to 14 (`make layout`);
  tools/plot_layout.py makes doc/layout-tf_slice3.png from its GDS.
- rtl/: tf_convert in SystemVerilog; tools/synth_logic.ys and tools/netlist_to_spice.py turn it
  into build/logic/tf_convert.spice, a netlist of the kit's transistor-level cells.
- benches/: plain ngspice decks (staircase, power, tf_slice3_delay) and command benches (delay,
  trim, tempco, startup, stability; tfbench.py drives one ngspice process a run); each one's header
  defines the figures it prints.
- tfmeas/: the project's measurement code, with tests in tests/; tests/faults/: planted faults.
- signoff/: tatflash.limits.toml (the specification's locked limits), tatflash.toml and
  tf_slice3.toml (this implementation's configurations) and pending.
- crossings/: the five extra corners of `make crossings`.
- doc/: design_review.rst (the review table R1 to R20 and the cases), crossings.md, ci-budget.md,
  design-comparator.md, design-mirrors.md, notes/ (design failures, cause and fix).
