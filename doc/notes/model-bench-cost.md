# The model bench's cost: what its transient and sweeps leave out, and what that does

Seen: the model bench (benches/model.py) runs 15 times in every CI (3 corners x 5 samples, rows
model_agreement and sndr) and 15 times more for the planted fault trim_msb_2units, against the
whole run's 200 CPU-minutes, of which the benches before it took 144 to 160. Its first form, with
the delay bench's transient settings and deck, took about 155 s of CPU a run at tt (scratch driver
of its first form, tt 27 C, nominal devices, machine load 2 to 3): parse 20 s, three windowed
sweeps 41 s, a 2.1 us transient with the far steps on all 15 slices 94 s.

Cause: the capture flip-flops on the comparator outputs doubled every part (the kit's
sky130_fd_sc_hd__dfrtp_1 is 28 transistors of three model families: 420 instances beside tf_core's
871), and the transient's time points cost about 10 to 20 ms each.

Runs (scratch drivers of benches/model.py's own functions on the deck of a delay run at tt,
27 C, nominal devices, this branch's cells, 2026-12-25, machine load 3 to 5; CPU seconds of the
ngspice process, which vary by some 30 % with the load):

| what | CPU | time points | against the reference |
|---|---|---|---|
| reference: the delay bench's holds (20, 8, 12, 20 ns), cap 0.25 ns, flip-flops on, far steps on slices 0, 7, 14 (2.58 us) | 167.4 s | 11 422 | |
| the same without the flip-flops | 78.7 s | 11 440 | t0 -0.020 to -0.007 ns, q -0.009 to +0.006 uA ns, trec -0.007 to +0.012 ns; model SNDR 25.055 against 25.061 dB |
| holds 12, 6, 8, 10 ns (1.60 us), cap 0.5 ns, no flip-flops (kept) | 32.9 s | 4 477 | t0 -0.165 to +0.082 ns, q -0.105 to +0.164 uA ns, t0 + q/2 uA -0.084 to +0.038 ns, trec -0.067 to +0.032 ns; model SNDR 25.044 dB (-0.017), at 19.9 MHz 20.277 against 20.449 dB |
| the same with reltol 2e-3 | 38.0 s | 4 183 | as the line above; not kept (no saving seen) |
| holds 12, 6, 8, 10 ns, cap 1 ns, reltol 2e-3 | 24.0 s | 2 663 | t0 -0.61 to +0.25 ns, q -0.55 to +0.55 uA ns; model SNDR 24.928 dB (-0.13); not kept |

Integration options, the same way on slices 0, 7 and 14 alone (holds 12, 6, 8, 10 ns, 426 ns, no
flip-flops; against the delay bench's holds at 0.25 ns in the same session; two batches):

| cap, option | CPU | points | t0 | q |
|---|---|---|---|---|
| 0.5 ns (kept) | 9.8, 10.3 s | 1 226 | -0.154 to +0.093 ns | -0.068 to +0.151 uA ns |
| 1 ns, trtol=3 | 11.6, 12.4 s | 1 238 | -0.041 to +0.041 ns | -0.046 to +0.051 uA ns |
| 1 ns, trtol=5 | 9.9 s | 1 023 | -0.288 to +0.054 ns | -0.038 to +0.413 uA ns |
| 2 ns, trtol=3 | 12.5 s | 1 215 | -0.045 to +0.060 ns | -0.098 to +0.027 uA ns |
| 2 ns, trtol=5 | 11.2 s | 965 | -0.089 to +0.085 ns | -0.336 to +0.026 uA ns |
| 1 ns, method=gear | 12.5 s | 1 273 | -0.206 to +0.044 ns | -0.103 to +0.356 uA ns |
| 0.5 ns, method=gear | 13.2 s | 1 548 | -0.153 to +0.048 ns | -0.028 to +0.134 uA ns |

None was cheaper than the 0.5 ns cap at its accuracy; trtol=3 buys accuracy for about a fifth
more CPU.

Each model SNDR above is the model with the logic in Icarus (benches/tb_model.sv) on one parameter
file per line: the same thresholds (codes 0 and 7 of the same session), noise 0.165 uA rms,
seed 1; only t0, q and trec differ. The flip-flop's D pin is a 0.42/0.15 inverter input: beside
the 10 fF of wire it moves nothing that the model uses.

Sweeps (scratch driver, same deck, no flip-flops): a windowed sweep of code 4 (+-0.3 uA windows)
took 5.5 to 6.8 s for 383 points with 0.24 uA between the windows and 4.6 to 5.1 s for 254 points
with 0.48 uA, with the same two fall-backs to a fresh operating point; thresholds within 0.058 uA
of each other (the fine grid falls elsewhere in the window: the trim bench's rerun_gap_lsb is of
that size). Most of a sweep's time is its fall-backs, 8 to 11 a run in the bench (1 to 2 s each).
With mismatch, windows about the nominal code-0 thresholds missed at most samples and cost a
second sweep of 259 points; a first sweep at 0.48 uA from end to end (160 points) places the
windows instead.

Fix (benches/model.py): no whole flip-flops on the comparator outputs; first their 10 fF of wire
alone, then (after this note's runs) the same D-pin load as every transient bench, a kit inv_1
a comparator (doc/notes/bench-flop-load.md: 2 transistors each, gates about twice the D pin's); holds 12 ns a measured step, 6 ns a move, 8 ns a slice's
first level, 10 ns at the far levels; time-step cap 0.5 ns, reltol as ngspice's default; far
steps on slices 0, 7 and 14 only (the delay bench's), the other slices' recovery read from them
against the excursion; 0.48 uA between the sweep windows; code 0 placed by a coarse sweep; no
code-4 sweep left out at first (the steps placed about the line's T_k(4), within 0.06 uA of a
swept T_k(4) in the first form's run), and put back: with the planted fault trim_msb_2units the
line misses T_k(4) by about 1 uA, every slice's 0.8 uA step then fell short of its threshold, and
the bench failed on a missing crossing in all five runs at tt (a crash, not a catch). The bench's figures at tt with these settings are in the
report of its own run (signoff sim, 5 samples); what it left, the CPU split, is in each run's
cpu.txt.

Measured with these settings: `/usr/bin/time -v signoff sim signoff/tatflash.toml model
--corner tt -j 2` on this branch at commit 7526753 (2026-12-25, machine load 1 to 3): 379.8 s of
user CPU and 5.0 s of system for the five samples, 76 s a run. Each run's cpu.txt, in seconds
(samples 1 to 5):

| part | CPU a run |
|---|---|
| ngspice: parse | 5.9, 6.1, 7.2, 6.2, 6.3 |
| ngspice: sweeps of codes 0 and 7 (a coarse sweep and two windowed ones) | 17.1, 17.8, 19.4, 19.9, 14.8 |
| ngspice: sweep of code 4 | 4.6, 4.2, 4.6, 5.2, 3.8 |
| ngspice: transient (1.60 us) | 29.9, 28.4, 33.0, 31.0, 26.0 |
| ngspice: the noise deck (its own process) | 1.9, 1.9, 2.2, 2.4, 2.3 |
| Icarus: compile, calibration and the two sines | 8.4, 8.3, 8.6, 8.8, 8.2 |
| ngspice: sweep at the calibrated codes | 6.9, 6.7, 7.2, 7.4, 6.0 |

With the planted fault (a scratch copy with tests/faults/trim_msb_2units.patch applied and the
layout redrawn, the same command): 485.3 s of user CPU for the five runs, 97 s a run: the code-4
and the calibrated sweeps each take a second sweep, their windows placed by the line missing the
thresholds by about 1 uA.

Left open: 76 s a run (97 s under the fault) against the 60 s aimed at; 15 runs and 15 fault
runs add about 43 CPU-minutes to a whole run. The transient is the largest part; a cap of 1 ns
would save about a quarter of it, but moved t0 by up to 0.6 ns and the model's SNDR by 0.13 dB.
