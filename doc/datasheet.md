# tatflash: 4-bit current-mode flash ADC with per-comparator trim, SKY130

tatflash digitises the summed bitline current of an analog in-memory-compute column: 0 to 60 uA
into its IIN pin, 4 uA a code, 40 MS/s, from 1.62 to 1.98 V and -10 to 100 C. Each of its 15
comparators has a 3-bit trim current that a start-up calibration in the converter's own logic
sets by a binary search, so that the mirror mismatch which limits an untrimmed current-mode
flash is cancelled to within a trim step. It is built on the sky130A kit: the analog core on
sky130_fd_pr nfet_01v8 and pfet_01v8, the logic on sky130_fd_sc_hd.

Every figure below names the run that made it and says whether it comes from the model, the
schematic (the transistor netlists of cells/ in ngspice, with junction areas and estimated wire
loads) or the extracted layout (slices 12 to 14, drawn, C-only extraction), and whether it is
taken before or after trim. "Whole run" is a whole `.ci/run` on a clean clone.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic supply, the same range |
| IIN | analog in | the column current, 0 to 60 uA, flowing into the pin; the pin sits at about 0.8 V |
| IREF | analog in | 8 uA reference current into the pin; the pin sits at 0.25 to 0.39 V |
| CLK | in | conversion clock, 40 MHz |
| RST_N | in | asynchronous reset, active low: clears the logic, CODE = 0, every trim code 4 |
| CAL_START | in | a rising edge starts (or restarts) the calibration; a level held high starts one run |
| TRIM_WE, TRIM_ADDR3..0, TRIM_WDATA2..0 | in | trim port: at a clock edge with TRIM_WE = 1, slice TRIM_ADDR (0 to 14) takes code TRIM_WDATA; ignored while CAL_BUSY |
| CODE3..0 | out | the output code |
| CAL_BUSY, CAL_IDX3..0 | out | a calibration is running; the slice it searches (15 when idle) |
| T44..T0 | out | the trim codes in use, slice k on T[3k+2:3k], MSB first; code 4 after reset |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDDA, VDDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -10 C | 27 C | 100 C |
| IIN | 0 uA | | 60 uA (thresholds found from -6 to 66 uA) |
| IREF | | 8 uA | |
| CLK | | 40 MHz | |

The benches drive IIN from an ideal source with 1 ns edges in parallel with 200 fF and 10 MOhm
(the bitline and a cell's output resistance), IREF with 10 MOhm || 0.5 pF, each supply pin
through 1 Ohm and 1 nH, CLK and the other inputs through 100 Ohm with 200 ps edges, and load each
output with 10 fF.

The input node is itself a feedback loop: the NMOS input diode XND in tf_split has its gate on
IIN, and its drain returns to IIN through its two cascodes XNDC and XNDC2. This loop is lightly
damped at low IIN, so a small step at IIN = 0 overshoots, more so with less capacitance on IIN
than the 200 fF of the benches.

## Transfer function and trim

Threshold of slice k: T_k = (k + 0.5) x 4 uA = 2, 6, ..., 58 uA; comparator k reads 1 when IIN is
above it. CODE is the position of the top of the comparators' run of ones (bubble term
X(N) = V(N)·V(N-1)·!V(N+1), V(-1) = 1, V(15) = 0; the highest X wins). Trim: offset-binary, 3
bits, a higher code lowers the threshold by one step (8/7 uA, 0.286 LSB, in this version), code 4
sources +4/7 uA; "untrimmed" means zero trim current (the mean of codes 3 and 4).

## Timing

**Conversion.** IIN is sampled at a rising edge of CLK (edge n); CODE for it is valid after edge
n + 2 (capture register, resolve register, then bubble, encode and the output register). A
comparator that decides at its capture edge gets a whole period in the resolve register.

**Calibration.** Raise CAL_START: the run starts at the second rising edge that sees it high, with
CAL_BUSY = 1 and CAL_IDX = 0. For each slice k = 0 to 14 the system holds IIN at (k + 0.5) x 4 uA
while CAL_IDX = k (and steps it when CAL_IDX changes): the slice's code is loaded with 000, 8
clocks settle, then for bit 2, 1 and 0 the trial bit is set, 4 clocks pass, and the majority of
3 captures of comparator k (through the conversion's own two registers) clears the bit where the
comparator reads 1. Each slice ends at the largest code whose threshold is at or above its ideal
threshold, or 000. 29 clocks a slice, 435 clocks (10.9 us at 40 MHz) a run; CAL_BUSY then falls
and CAL_IDX reads 15. rtl/tf_cal.sv gives every edge.

## Results

All from the whole `.ci/run` on a clean clone of commit eb958a9 (2026-12-25, 8 cores), tatflash
SIGNOFF OPEN (every row that failed stands on signoff/pending: startup_bias alone) and tf_slice3
SIGNOFF PASS. "Schematic" below means the transistor netlists with slices 12 to 14 simulated from
their extraction and the 12 undrawn slices carrying the drawn slices' extracted loads as
estimates; "model" means the real-number model with parameters from transistor runs of the same
corner and sample. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, passives high), ff_hot
(ff, 1.98 V, 100 C, passives low).

| figure | limit | result | source | trim | runs |
|---|---|---|---|---|---|
| staircase, correct codes of 32 conversions at 40 MS/s | 32 | 32 at tt, ss_cold and ff_hot | schematic, with tf_convert as transistors and the trim registers' code 4 as ties | code 4 | 3 |
| decision delay at 2 uA overdrive, worst slice and step | <= 10 ns (stretch 7) | 8.12 ns at ss_cold, 100 C; 5.24 to 8.12 ns over the 9 runs; stretch missed in 2 | schematic, slices 12 to 14 extracted | code 4 | 3 corners x 3 temperatures, nominal devices |
| decision charge q of t0 + q/\|I\| | <= 6 uA ns (own row) | 1.37 to 1.91 uA ns | schematic | code 4 | 9 |
| delay spread, near 2 uA steps | 1 ns rms (budget) | 0.47 to 0.54 ns rms | schematic | code 4 | 9 |
| \|threshold error + 0.125 LSB\| | <= 0.3 LSB (own row) | 0.075 to 0.228 LSB | schematic | code 4 | 9 |
| \|DNL\| after trim | <= 0.5 LSB | 0.183 to 0.306 LSB | schematic | trimmed | 3 corners x 10 samples |
| \|INL\| after trim | <= 0.5 LSB | 0.212 to 0.326 LSB | schematic | trimmed | 30 |
| trim reach about the untrimmed threshold | >= 0.8 LSB | 0.92 to 0.99 LSB | schematic | reach | 30 |
| \|DNL\| untrimmed | stretch <= 0.5 LSB | 0.41 to 1.04 LSB | schematic | untrimmed | 30 |
| \|INL\| at -10 C, codes from 27 C | <= 0.75 LSB | 0.208 to 0.343 LSB | schematic | trimmed at 27 C | 3 corners x 5 samples |
| \|INL\| at 100 C, codes from 27 C | <= 0.75 LSB | 0.228 to 0.377 LSB | schematic | trimmed at 27 C | 15 |
| wrong comparator outputs after power-up, an IIN step 0 -> 60 -> 0 uA, and from either rail, against each slice's own threshold at code 4 | 0 | 0 in all 18 runs (against the ideal thresholds: 6 in sample 3, where slice 0's threshold lies below 0 uA) | schematic | code 4 | 3 corners x 2 temperatures x 3 samples |
| bias currents and every comparator's idle current after power-up, error | <= 5 % | missed: 2.74 to 8.24 %, 8 of 18 runs over (the bias block's own currents 1.17 to 3.73 %) | schematic | code 4 | 18 |
| phase margin, worst of the comparators', IREF regulator's and VCP generator's loops (not the input node's, see Operating conditions) | >= 45 deg | comparators 53.1 deg or more (slice 0, ss_cold), IREF regulator 67.7, VCP generator 71.2 or more | schematic | code 4 | 3 |
| power, IIN = 30 uA, 40 MS/s | <= 5 mW | 3.35 mW (analog 3.28, logic 0.069, low: taken on the kit's plain cell SPICE, without the cells' junction and wiring capacitance, pending logic_junction_areas) | schematic, tf_logic whole | code 4 | 1 (tt) |
| model against transistors, thresholds at the calibrated codes | <= 0.1 LSB | 0.014 to 0.037 LSB | model and schematic | calibrated by the logic on the model | 3 corners x 5 samples |
| SNDR, 0 to 60 uA sine at 3.99 MHz, 40 MS/s | >= 24.0 dB | 24.76 to 25.10 dB (25.05 to 25.48 with no delay or noise; the ideal is 25.77) | model | calibrated | 15 |
| SFDR, ENOB at 3.99 MHz | printed | 34.9 to 38.1 dB, 3.82 to 3.88 bits | model | calibrated | 15 |
| SNDR at 19.9 MHz | printed | 21.9 to 22.9 dB | model | calibrated | 15 |
| comparator input noise | printed (estimate) | 0.141 to 0.169 uA rms, from .noise | schematic (estimate) | code 4 | 15 |
| logic bench failures | 0 | 0 of 3724 checks | RTL with the model | | 1 |
| outputs unknown after reset | 0 | 0 of 54 bits, RTL and netlist | RTL, netlist | | 1 |
| setup / hold slack, slow and fast, 5 % derate | >= 0 | 9.33 / 0.132 ns | routed logic (500 cells, 5,682 um2) | | 1 |
| route DRC, antenna, unrouted | 0 | 0 | routed logic | | 1 |

The drawn block alone (signoff/tf_slice3.toml, decision delay of slices 12 to 14 extracted, its
neighbours from the schematic; nominal devices, code 4; hand placement at a 26.1 um column pitch,
83.7 x 118.1 um), in ns:

| corner | -10 C | 27 C | 100 C |
|---|---|---|---|
| tt | 5.14 | 5.45 | 6.82 |
| ss_cold | 5.83 | 6.19 | 7.79 |
| ff_hot | 4.82 | 5.09 | 6.33 |

## Curves

Each plot names its run in its title (tools/plot_datasheet.py, from that run's own outputs).

- Transfer function, before and after trim (trim bench thresholds, tt, 10 samples; schematic):
  ![transfer](transfer-trim.png)
- DNL and INL per slice, before and after trim, every sample at every corner (schematic):
  ![linearity](linearity-trim.png)
- Decision delay against overdrive, t0 + q/\|I\| fitted per slice and direction, tt, 27 C
  (schematic, slices 12 to 14 extracted; code 4): ![delay](delay-overdrive.png)
- The model's output spectrum, 4096 conversions, fin = 409/4096 fs, tt sample 1 (model,
  calibrated): ![spectrum](spectrum-model.png)
- Layout of slices 12 to 14 (tf_slice3): ![layout](layout-tf_slice3.png)

## Not in this version

See signoff/pending: the comparators' idle currents within 5 % (startup_bias), the specified
comparator topology, the staircase deck with the whole logic, the drawn block's cascodes and its
X and inner-node capacitances, the logic's junction areas, and CI time. The trim step is 8/7 uA
(0.286 LSB), not the specification's 1 uA.
