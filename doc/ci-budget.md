# CI budget: every run of the whole sign-off and its measured cost

The project holds the whole `.ci/run` (every configuration, every run completing, the planted
fault's rerun included) to 200 CPU-minutes of user time (architecture.md, "CI"; design review
R20), which also fits CI's 120-minute limit on a 2-core machine. Renewed whenever a bench changes.

The latest whole run below is the budget's measure. The single-run tables further down were measured
earlier (user CPU of `signoff sim signoff/tatflash.toml BENCH --corner C` from `/usr/bin/time -v`,
cells of commit 9c22436, the machine shared by 1 to 10 other runs), and are kept for the history
of the benches' changes; their totals were projections, not measurements.

## The whole run of commit 7ec6ae1 (2026-12-26, clean clone, 8 cores)

7ec6ae1 changes only documents and one bench's header comment against 613d182 (and so against
81d7d36: no device, bench or figure). The same way as below: **169.1 CPU-minutes of user time**
(10 148.4 s), 2.6 of system time, 37 min 56 s of wall time, exit 0; tatflash SIGNOFF OPEN
(startup_bias, pending), spec 20 of 21, faults 3 of 3; tf_slice3 SIGNOFF PASS, faults 1 of 1.
Nothing else of this project ran on the machine but one `duplicates` call (seconds).

Each bench's runs (run folder's first to last file time), run-minutes, against the run of eb958a9:
trim 29.8 (40.1), fault trim_msb_2units 24.0 (29.7), model 22.9 (31.0), staircase 20.5 (26.0),
startup 15.7 (21.1), delay 13.5 (16.4), tempco 12.9 (16.3), power 11.8 (13.7), tf_slice3's delay
7.6 (10.1), fault no_pedestal 7.1 (8.0), flow 2.8 (2.9), stability 2.4 (4.0). Every bench ran
0.60 (stability) to 0.97 (flow) times as long as a day earlier on the same work, so the host ran
faster; its speed was not measured. 169.1 is under the 200 and 0.9 CPU-minutes under the 170
asked of a quiet machine, while the same benches read 217.2 and 222.1 a day earlier: ci_time
stays pending until the benches themselves cost less.

## The whole run of commit 81d7d36 (2026-12-25, clean clone, 8 cores)

81d7d36 changes only comments against eb958a9 (tf_cmp's header, the slices' trim comment, the
start-up bench's header; no device, bench or figure). The same way as below: **222.1
CPU-minutes of user time** (13 328.9 s), 2.8 of system time, 47 min 4 s of wall time, exit 0;
tatflash SIGNOFF OPEN (startup_bias, pending), spec 20 of 21, faults 3 of 3; tf_slice3 SIGNOFF
PASS. Over the 200; the same work took 217.2 in the run below, so two runs of the same benches
moved by 4.9 CPU-minutes.

## The whole run of commit eb958a9 (2026-12-25, clean clone, 8 cores)

What it carries beyond the run of 6f296cc: the comparator resized for offset (input and
second-stage units W = 2, L = 0.3, stage 1 at 20 uA; the same instance count), its bias copies at
W = 3, L = 3, the drawn block at a 26.1 um column pitch (533 fingers against 523), the undrawn
slices' estimated inner loads (tf_cmp_wired: ten capacitors a comparator), and the start-up
bench with a DC sweep of the fifteen thresholds and an IIN step after each ramp (about 17 s more
a run: doc/notes/bench-startup-own-thresholds.md).

`env -i ... HOME=/tmp/ci/home CI=true /usr/bin/time -v bash .ci/run` on a clean clone with a copy
of shared/ beside it, nothing else of this project running: **217.2 CPU-minutes of user time**
(13 033.1 s), 2.8 of system time, 46 min 35 s of wall time, exit 0; tatflash SIGNOFF OPEN
(startup_bias, pending), tf_slice3 SIGNOFF PASS, faults 3 of 3 and 1 of 1 caught. Largest
resident set 3.45 GB (the power deck).

Each bench's runs (run folder's first to last file time), run-minutes:

| bench | runs | run-minutes | run times, s | against 5291892 / 6f296cc |
|---|---|---|---|---|
| trim | 30 | 40.1 | 55 to 143 | 32.1 / 50.4 |
| model | 15 | 31.0 | 93 to 165 | 24.9 / 32.3 |
| fault trim_msb_2units | 15 | 29.7 | 98 to 147 | not read / 44.3 |
| staircase | 3 | 26.0 | 496 to 541 | 21.3 / 29.9 |
| startup | 18 | 21.1 | 51 to 97 | 14.2 / 17.3 |
| delay | 9 | 16.4 | 95 to 119 | 14.1 / 25.1 |
| tempco | 15 | 16.3 | 37 to 83 | 12.8 / 16.4 |
| power (tf_logic whole) | 1 | 13.7 | 823 | 11.6 / 13.7 |
| tf_slice3: delay of the drawn block | 9 | 10.1 | 55 to 86 | not read / 11.1 |
| fault no_pedestal | 1 | 8.0 | 480 | not read / 9.9 |
| stability | 3 | 4.0 | 72 to 86 | 2.9 / 3.5 |
| flow | 1 | 2.9 | 174 | 2.6 / 3.3 |

Over the 200 by 17 CPU-minutes. The benches ran 1.1 to 1.3 times as long as in the run of
5291892 (start-up 1.5 times, its new sweep); whether the host ran slower than then was not
measured. ci_time stays pending.

## The whole runs of commits 5291892 and 6f296cc (2026-12-25, clean clones, 8 cores)

What they carry beyond the run of 900aaeb below: the logic (tf_logic: tf_convert and the trim
sequencer tf_cal) with its Icarus reset test, cocotb bench and stock OpenROAD flow; the model
bench (15 runs) and the trim-MSB fault's rerun of it (15 more); the bubble fault's rerun of the
logic bench; the power deck with tf_logic whole (4052 kit transistors); the staircase deck with
the logic that acts in it (tf_convert, the trim registers' code as ties: doc/notes/
logic-deck-cost.md); and the capture flip-flops' D-pin loads drawn as kit inverters in the delay,
stability, start-up and model decks (doc/notes/bench-flop-load.md).

`/usr/bin/time -v bash .ci/run` (CI=true, no standard input) on a clean clone with a copy of
shared/ beside it, nothing else of this project running:

| commit | user CPU | system | wall | exit | verdicts |
|---|---|---|---|---|---|
| 5291892 | **182.2 CPU-minutes** (10 932.6 s) | 2.6 | 40 min 57 s | 2 | tatflash SIGNOFF FAIL: the faults check failed, one of the trim-MSB fault's 15 model runs crashed (doc/notes/model-bench-sweep-top.md); tf_slice3 SIGNOFF PASS |
| 6f296cc | **254.7 CPU-minutes** (15 284.8 s) | 3.1 | 56 min 10 s | 0 | tatflash SIGNOFF OPEN (dnl_trimmed and startup, both pending); tf_slice3 SIGNOFF PASS; faults 3 of 3 caught |

The two commits run the same benches on the same cells but for the model bench's sweep range
(6f296cc sweeps to 72 uA), and every figure of the benches other than the model is the same in
both. Yet every bench took 1.2 to 1.8 times as long in the second run (below), and the same
delay bench at tt (`signoff sim signoff/tatflash.toml delay --corner tt`, its three
temperatures, same figures to the last digit) took 254.8 s of user time at about 08:15 and
501.1 s at 10:27, after the second run: the host ran this machine's processes about half as fast
then (steal time, as the guest reads it, was near zero). So the first run is the measure of the
work, 182.2 CPU-minutes: inside the 200, over the 170 that a quiet machine should read. The
second, green run took 254.7, over the 200; on a 2-core machine as slow it would not finish
inside CI's 120 minutes. Both stand on signoff/pending as ci_time.

After 6f296cc the tree changed in its docs and plots, and in one review mend (bc235ac: the delay
and model benches' shared transient runner, the staircase stand-in's trim ties through one
per-slice subcircuit). That mend was checked bench by bench, not by a whole run: the delay bench
at tt, 27 C, the model bench at tt, samples 1 and 2, and the staircase at tt printed the same
figures as the whole run of 6f296cc (`signoff sim`, 2026-12-25), and `make test` passed.

Each bench's runs (run folder's first to last file time, about the CPU time of a single-thread
run), run-minutes in all, 5291892 / 6f296cc:

| bench | runs | 5291892 | 6f296cc | run times in 6f296cc, s |
|---|---|---|---|---|
| trim | 30 | 32.1 | 50.4 | 57 to 131 |
| model | 15 | 24.9 | 32.3 | 115 to 151 |
| fault trim_msb_2units (model_agreement at every corner and sample) | 15 | not read | 44.3 | 113 to 242 |
| staircase | 3 | 21.3 | 29.9 | 565 to 637 |
| fault no_pedestal (staircase_typ at tt) | 1 | not read | 9.9 | 595 |
| delay | 9 | 14.1 | 25.1 | 148 to 187 |
| startup | 18 | 14.2 | 17.3 | 32 to 78 |
| tempco | 15 | 12.8 | 16.4 | 48 to 83 |
| power (tf_logic whole) | 1 | 11.6 | 13.7 | 823 |
| stability | 3 | 2.9 | 3.5 | 54 to 81 |
| flow (OpenROAD, one thread) | 1 | 2.6 | 3.3 | 198 |
| logic (cocotb), reset, fault bubble_no_inversion | 3 | under 0.1 | under 0.1 | 0 to 2 |
| tf_slice3: delay of the drawn block | 9 | not read | 11.1 | 52 to 99 |

The model bench's split of one run (tt, sample 1, 6f296cc, its cpu.txt): parse 14.9 s, sweeps at
codes 0 and 7 33.7 s, at code 4 7.8 s, at the calibrated codes 10.8 s, transient 60.1 s, noise
deck 2.2 s, Icarus 8.9 s. Peak resident set of any process: 3.44 GB (the power deck).

Levers not taken yet: the staircase deck with the whole tf_logic would add about 35 CPU-minutes
(doc/notes/logic-deck-cost.md, pending staircase_logic); the trim and tempco sweeps at 0.48 uA
between their windows, as the model bench's (doc/notes/model-bench-cost.md: about 1.2 s a
sweep), would save about 6. (An earlier version of this paragraph said that most of each
top-level run was ngspice's expansion of the kit's transistor subcircuits; that was read from hand
runs without signoff's .spiceinit. In signoff's mode (ngbehavior=hsa) the staircase deck's
expansion takes 6 to 17 s and its transient the rest: doc/notes/logic-deck-cost.md. The command
benches' plain mode does pay an expansion that grows faster than the instance count:
doc/notes/bench-flop-load.md.) Switching the command benches to the Spectre compatibility mode
(ngbehavior=spe, whose expansion is as cheap as hsa's) was tried on the trim bench at tt, 10
samples, beside the same run in the plain mode (2026-12-25, the two side by side with 16 ngspice
processes on 8 cores): 1471.7 s against 1403.5 s of user time, and other figures: every sample's
untrimmed thresholds moved (dnl_trimmed 0.1422 to 0.4767 LSB against 0.1374 to 0.6575), whether
from other draws or another reading of the kit's model text was not looked into. No saving, and
not kept.

## The whole run of commit 900aaeb (before the logic and the model) (2026-12-25, clean clone, 8 cores)

`/usr/bin/time -v bash .ci/run` on a clean clone of 900aaeb (this machine, nothing else running
but a script that read each ngspice process's peak memory from /proc every 3 s): **160.0
CPU-minutes of user time** (9601.5 s) and 1.9 of system time, 29 min 28 s of wall time, 549 % of
a core on average; `.ci/run`'s own `times` line read the same (160m01s user for its children).
Exit 0: tatflash SIGNOFF OPEN (every failing row on signoff/pending), tf_slice3 SIGNOFF PASS.
Every run completed. The same benches again on a clean clone of 3de4307 (changed since 900aaeb:
spice_parallel's subcircuit marker, a flag now, and text), the same way but without the memory
script: 155.4 CPU-minutes of user time (9323.0 s) and 2.1 of system, 28 min 37 s of wall time,
exit 0 with the same two verdicts, and every figure in both configurations' values.csv identical
to 900aaeb's. And on a clean clone of c63e5bf (the search loop shared by the trim and tempco
benches, the same sweeps in the same order, and text), the same way: 143.6 CPU-minutes of user
time (8617.7 s) and 1.8 of system, 26 min 53 s of wall time, exit 0 with the same two verdicts,
every figure identical again. So one whole run's user time moved between 144 and 160 CPU-minutes
with the same work, and the budget of 200 is met with 40 to 56 to spare; on a 2-core machine the
same work would take about 72 to 80 minutes of wall time, inside CI's 120.

What changed from the run of 046185a below (benches only; cells and the drawn block unchanged):
each DC sweep runs with the ngspice options `gminsteps=0 maxord=1`, which leave at most two
fall-backs to a fresh operating point a sweep instead of three, and make them by source stepping,
which took a third to two thirds of dynamic gmin stepping's time on the trim deck
(doc/notes/ci-sweep-fallbacks.md; the trim runs made 11 to 30 fall-backs in 10 sweeps in the run
of a460375, 8 to 16 in 8 sweeps here); and the trim bench sweeps codes 0, 7, 4 and 3 and then
only the trial codes of the sequencer's search (8 sweeps a run, was 10). Every figure in
values.csv equals that of 046185a except these: dnl_trimmed moved by up to 0.029 LSB and
inl_trimmed by up to 0.018 LSB (ss_cold sample 1, the same codes; the final sweep's windows now
sit about thresholds read in other sweeps, and a threshold read twice on the same circuit differs
by up to 0.019 LSB, the bench's rerun_gap_lsb), trim_span and dnl_untrimmed by 0.0001 LSB, and
the tempco bench's inl_cold_no_recal by 0.0004 LSB. The chosen codes are the same in all 30 trim
runs.

Each run's wall time (its run folder's first to last file time; about its CPU time, eight
single-thread runs on eight cores) in seconds, samples in order, and the largest peak resident
set (VmHWM) of the runs on that line:

| bench | corner (temperature) | run times, s | peak memory, GB |
|---|---|---|---|
| trim | tt | 85, 86, 83, 86, 80, 93, 82, 99, 90, 93 | 0.89 |
| trim | ss_cold | 76, 77, 88, 76, 70, 87, 77, 96, 103, 81 | 0.89 |
| trim | ff_hot | 81, 79, 72, 90, 98, 73, 67, 62, 68, 86 | 0.89 |
| delay | tt (-10, 27, 100 C) | 226, 202, 202 | 1.21 |
| delay | ss_cold (-10, 27, 100 C) | 236, 217, 204 | 1.20 |
| delay | ff_hot (-10, 27, 100 C) | 248, 227, 209 | 1.21 |
| startup | tt -10 C | 108, 123, 96 | 1.20 |
| startup | tt 100 C | 69, 76, 75 | 1.20 |
| startup | ss_cold -10 C | 84, 115, 86 | 1.20 |
| startup | ss_cold 100 C | 68, 92, 76 | 1.20 |
| startup | ff_hot -10 C | 107, 95, 95 | 1.20 |
| startup | ff_hot 100 C | 84, 67, 83 | 1.20 |
| tempco | tt | 62, 59, 78, 59, 49 | 0.89 |
| tempco | ss_cold | 51, 48, 55, 57, 52 | 0.89 |
| tempco | ff_hot | 57, 63, 61, 61, 53 | 0.89 |
| staircase | tt, ss_cold, ff_hot | 354, 376, 378 | 1.66 |
| stability | tt, ss_cold, ff_hot | 95, 106, 95 | 1.21 |
| power | tt | 292 | 1.66 |
| fault no_pedestal (staircase_typ at tt) | tt | 330 (the stage) | not read |
| tf_slice3: delay of the drawn block | tt (-10, 27, 100 C) | 88, 96, 64 | 0.53 |
| tf_slice3: delay of the drawn block | ss_cold (-10, 27, 100 C) | 97, 83, 77 | 0.53 |
| tf_slice3: delay of the drawn block | ff_hot (-10, 27, 100 C) | 100, 92, 63 | 0.53 |

Sums in run-minutes, with the run of 046185a beside them: trim 41.4 (81.6), delay 32.8 (39.1),
startup 26.7 (30.7), tempco 14.4 (28.9), staircase 18.5 (19.7), stability 4.9 (5.1), power 4.9
(4.6), the fault's rerun 5.5 (5.6), tf_slice3's nine delay runs 12.7 (12.8 in the run of
a460375, read from its run folders afterwards; the table below gives 'about 7' for 046185a, an
estimate that was not read from the runs). The largest resident set of any process was 1.66 GB
(`/usr/bin/time`), a staircase or the power run; three staircase runs and five others side by
side would take about 11 GB of the machine's 24 (3 x 1.66 + 5 x 1.21 GB, summed from the peaks
above, not measured together).

The budget left for the model's runs (milestone 3): 40 CPU-minutes at the slowest of these
three runs' rates.

## The whole runs of commits 046185a and a460375 (2026-12-25, before the sweep options)

`/usr/bin/time -v bash .ci/run` on a clean clone of 046185a (this machine, nothing else running):
224.4 CPU-minutes of user time (13 465 s) and 2.5 of system time, 37 min 46 s of wall time, 600 %
of a core on average; `.ci/run`'s own `times` line read the same (224m25s user for its children).
Largest resident set of any one process 1.66 GB (`/usr/bin/time`; a staircase run alone measured 1.66 GB in the crossings runs). The tatflash configuration ran every run to
completion (1782 s of [[spec]] runs, 336 s for the fault's rerun of staircase_typ); the tf_slice3
configuration passed. Its verdict was SIGNOFF FAIL only because two pending rows, inl_trimmed and
trim_span, had nothing failing under them (both met in all 30 runs); they were removed.

The same benches and cells again, `.ci/run` on a clean clone of a460375 (only signoff/pending
changed): 231.6 CPU-minutes of user time and 2.4 of system, 39 min 09 s of wall time, exit 0
(tatflash SIGNOFF OPEN, tf_slice3 SIGNOFF PASS). So one whole run's user time varies by about 3 %
on this machine with the same work.

So those two runs missed the budget of 200 CPU-minutes by 24 to 32 (12 to 16 %).

Each run's wall time in that whole run (from its run folder's first and last file times; about
its CPU time, eight single-thread runs on eight cores):

| bench | runs | sum of run times | longest run | 1ab23f7 (before the merge) |
|---|---|---|---|---|
| trim | 30 | 81.6 min | 241 s (tt, sample 7) | 80.0 min |
| delay | 9 | 39.1 min | 311 s (ff_hot, -10 C) | 57.3 min |
| startup | 18 | 30.7 min | 127 s | 39.5 min |
| tempco | 15 | 28.9 min | 149 s | 31.2 min |
| staircase | 3 | 19.7 min | 399 s (ss_cold) | 19.9 min |
| stability | 3 | 5.1 min | 112 s | 6.5 min |
| power | 1 | 4.6 min | 276 s | 4.1 min |
| fault no_pedestal (staircase_typ at tt) | 1 | 5.6 min (336 s stage) | | about 5.6 min |
| tf_slice3 configuration | 9 delay runs, drc, lvs, pex, fault | about 7 min | | 7.0 min |

What changed since 1ab23f7: the command benches include the listed cells with the drawn block's
parallel fingers merged into one kit instance each (doc/notes/extraction-finger-merge.md; 871 kit
instances in tf_core instead of 1234), and tf_bias's VBP diode is 28 units (attempt 5 of
doc/notes/threshold-mismatch-budget.md). Single runs at tt before and after the merge (`signoff
sim ... --corner tt`, nominal devices, four to six runs side by side, user CPU from
`/usr/bin/time`): trim 239.8 -> 146.7 s, delay (27 C) 384.2 -> 270.8 s, stability 158.8 -> 106.1 s,
startup (27 C) 152.6 -> 93.9 s, tempco 144.8 -> 73.2 s; peak memory 1.26..1.58 GB -> 0.89..1.21 GB.
In the whole runs the delay runs fell by about a third (57 -> 39 and 40 run-minutes in the runs
of 046185a and a460375), the start-up runs by a quarter or less (40 -> 31 and 38), and the trim and
tempco runs barely moved (80 -> 82 and 75; 31 -> 29 and 31): with eight runs side by side a trim run took 241 s where it took 147 s with four to
six, so the shared memory traffic, not the device count alone, sets their cost there; and a trim
run still falls back to gmin stepping 16 to 30 times (doc/notes/ci-sweep-fallbacks.md: neither the
DC iteration limit, source stepping nor an operating point before each sweep removed them).

Next levers then: fewer runs side by side (`signoff run -j`, still untried), and the cause of
the fall-backs at a sweep's second and third points (found and answered in 900aaeb, above).

## Runs (single-run measurements before the merge, kept for reference)

| bench (rows) | runs in the whole sign-off | measured at tt | measured at its slowest corner | peak memory | projected (runs x larger time) |
|---|---|---|---|---|---|
| trim (dnl_trimmed, inl_trimmed, trim_span, dnl_untrimmed) | 30 (3 corners x 10 samples) | 174 s at load ~5; 111 s at load ~2; 104 s at load ~2 (cells of 50c2d88, 24 fall-backs in 10 sweeps) | 175 s (ss_cold, load ~3) | 0.93 GB | 87.5 min (55.5 at 111 s) |
| startup (startup, startup_bias) | 18 (3 corners x 3 samples x 2 temperatures) | 98 s (-10 C, load ~2); 137 s (27 C, load ~5, X phases at a 1 ns cap, now 2 ns) | 103 s (ss_cold, -10 C); 80 s (ff_hot, 100 C) | 1.25 GB | 41.1 min at 137 s (30.9 at 103 s) |
| tempco (inl_cold_no_recal, inl_hot_no_recal) | 15 (3 corners x 5 samples) | 112 s | 64 s (ss_cold) | 0.93 GB | 28.0 min |
| delay (decision_delay, decision_delay_7ns, delay_charge, threshold_code4) | 9 (3 corners x 3 temperatures) | 199 s (27 C) | 237 s (ss_cold, -10 C) | 1.25 GB | 35.6 min |
| staircase (staircase_typ, staircase) | 3 (3 corners) | 341 s | 259 s (ss_cold): tt is the slowest measured | 1.41 GB | 17.1 min |
| fault no_pedestal (reruns staircase_typ) | 1 (tt) | as the staircase at tt (not run here) | | 1.41 GB | 5.7 min |
| stability (comparator_stability) | 3 (3 corners) | 156 s (before its windowed sweep) | 80 s (ss_cold) | 1.25 GB | 7.8 min |
| power (power) | 1 (tt) | 274 s | (tt only) | 1.41 GB | 4.6 min |
| install, make logic, make tables, make test, pending list | 1 | 7 s in the whole run of commit 0e3b192 (not measured here) | | | 0.1 min |

Rows without a bench yet (model_agreement, sndr, logic_*, flow.*) run nothing today; the model's
15 runs (architecture.md) come with milestone 3 and are not in this budget.

Projected total: about 228 CPU-minutes against 200 from the larger time of each bench, most of
them measured at load 3 to 6, over by about 28 (14 %); about 186 CPU-minutes from the times
measured at load ~2 where there is one (trim 111 s, startup 103 s), under by about 14. The whole
run puts eight runs on the eight cores at once, nearer the first figure than the second; so the
budget is not shown to be met. The trim runs are 30 to 38 % of it. Memory: at most 1.41 GB a
run, so eight runs side by side take about 11 GB.

## What changed in the benches (R20)

- Threshold sweeps (all command benches, doc/notes/ci-sweep-cost.md): 0.24 uA steps between the
  0.08 uA windows and no tapers, in place of 1 uA steps with 0.2 uA tapers, which made ngspice fall
  back to gmin stepping inside the sweeps; the first sweep of the delay and stability benches is
  windowed about the nominal code-4 thresholds; the tempco search sweeps step 0.2 uA instead of
  0.08 uA. Every threshold is still bracketed by points 0.08 uA apart, every sweep still covers
  -6 to 66 uA (2 to 58 uA for the search), and a slice that crosses twice fails (R19). Three
  sweeps of the trim bench at tt (scratch driver, loaded machine): 72 s before, 34 s after.
- Staircase: the 32 conversions begin at the first clock edge after a 20 ns reset (was edge 8 after
  40 ns): 876 ns instead of 1060 ns; time-step cap 0.5 ns instead of 0.25 ns (at tt: 426 s with
  0.25 ns, 341 s with 0.5 ns, codes_ok = 32 both).
- Power: time-step cap 0.5 ns (at tt: 308 s and total_mw = 2.4392 with 0.25 ns, 274 s and
  2.4394 with 0.5 ns). The transient stays 800 ns: 300 ns, then the 20 cycles that the figure
  averages.
- Start-up (new): one deck and one parse for all six phases (the X-at-VDDA phases move the whole
  circuit down by VDD instead of loading a second deck; at tt 177 s with two decks and caps of
  ramp/1000 and 0.5 ns, 137 s with one deck and caps of ramp/500 and 1 ns; the X phases now
  use 2 ns, not timed at tt).
- Each command bench still parses its deck once and saves only the vectors it reads.

## Open

- Nothing over the budget (160.0 CPU-minutes in the run of 900aaeb). Not taken, and still
  untried: fewer runs side by side (`signoff run -j`), which might lower the CPU time of each run
  further. The model bench of milestone 3 adds transistor sweeps of its own; the 40 minutes left
  are its budget.
- Measured but not taken: a 0.5 ns cap in the delay transient (tt: 283 s against 347 s at the
  same load, but per-slice delays moved by up to 0.19 ns and t0 by up to 0.23 ns, too much for a
  figure with a 10 ns limit and a 7 ns stretch); `.option itl2` and `noopiter` alone, an `op`
  before each sweep (doc/notes/ci-sweep-fallbacks.md).
