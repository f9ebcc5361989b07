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

RESULTS_AND_PLOTS
