# CI budget: every run of the whole sign-off and its measured cost

The project holds the whole `.ci/run` (every configuration, every run completing, the planted
fault's rerun included) to 200 CPU-minutes of user time (architecture.md, "CI"; design review
R20), which also fits CI's 120-minute limit on a 2-core machine. Renewed whenever a bench changes.

How the times below were measured: user CPU time of `signoff sim signoff/tatflash.toml BENCH
--corner C` (with `--at temp=T` where the row has temperatures, and `--samples 0`, nominal devices,
where it has mismatch samples), read from `/usr/bin/time -v`, which counts ngspice and the bench
scripts under it; peak memory is its maximum resident set. Cells of commit 9c22436 (units
collapsed into one kit instance each), benches of this commit, 2026-12-24, on this machine
(8 cores) while 1 to 10 ngspice runs of other work shared it (load average 1.5 to 6; the same
bench at tt measured 347 s at load ~5 and, after a change worth about 10 s, 199 s at load ~1.5,
so each figure carries that much noise). A mismatch sample costs about what the nominal run
costs (the same sweeps and transients); that was not measured here. The whole `.ci/run` was not
run for this document: the totals below are projections from these single runs.

## The whole run of commit 1ab23f7 (2026-12-24, clean clone, 8 cores)

`.ci/run` on a clean clone of 1ab23f7 (this machine, nothing else running): the tatflash
configuration ran every run to completion in 2308 s of wall time (1972 s of [[spec]] runs and
335 s for the planted fault's rerun of staircase_typ); verdict SIGNOFF OPEN. Its CPU time was not
read: the run was stopped in the tf_slice3 configuration, whose fault then rebuilt with `make
corners` (the whole sign-off) instead of `make layout` (mended in 4f24669). The tf_slice3
configuration alone, on a clean clone of 4f24669: 83 s wall, 421.6 s (7.0 min) user CPU
(`/usr/bin/time`), SIGNOFF PASS.

Each run's wall time in that whole run (from its run folder's first and last file times; eight
single-thread runs on eight cores, so about its CPU time, plus waits for memory):

| bench | runs | sum of run times | longest run |
|---|---|---|---|
| trim | 30 | 80.0 min | 263 s |
| delay | 9 | 57.3 min | 461 s |
| startup | 18 | 39.5 min | 166 s |
| tempco | 15 | 31.2 min | 170 s |
| staircase | 3 | 19.9 min | 412 s |
| stability | 3 | 6.5 min | 156 s |
| power | 1 | 4.1 min | 248 s |
| fault no_pedestal (staircase_typ at tt) | 1 | about 5.6 min (335 s stage) | |
| tf_slice3 configuration | 9 delay runs, drc, lvs, pex, fault | 7.0 min user CPU | |

Sum: about 251 run-minutes against the 200 CPU-minute budget, so the budget is very likely
missed by about a quarter (pending ci_time); on a 2-core machine that would be about 125 minutes,
over CI's 120. `.ci/run` now prints its own CPU time at the end (`times`), which the next whole run
gives. The delay runs (9, up to 461 s each, with the drawn block's extraction) and the trim runs
are the levers; the tables below are the earlier single-run measurements.

## Runs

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

- 28 CPU-minutes over. Measured but not taken: a 0.5 ns cap in the delay transient (tt: 283 s
  against 347 s at the same load, but per-slice delays moved by up to 0.19 ns and t0 by up to
  0.23 ns, too much for a figure with a 10 ns limit and a 7 ns stretch). Next levers, not tried:
  the two or three fall-backs to gmin stepping at the start of every DC sweep (about 3 s each,
  about half of a trim run: 22 in the 9 sweeps of the trim run at tt); the parse of tf_core with
  the kit's models, 15 to 28 s of every command-bench run (76 runs: 20 to 35 CPU-minutes).
- Fall-backs, measured again (doc/notes/ci-sweep-fallbacks.md): trim at tt, cells of 50c2d88,
  104 s user CPU at load ~2; parse 8.5 s of it (scratch driver, not the 15 to 28 s above), one
  fall-back at the first point of every sweep (every `dc` starts from the junction guesses) and
  two more at the second and third points of 7 of the 10 sweeps (after a change of many trim
  pins; cause open, about 28 s a trim run). Not changed yet; this table is not yet renewed.
- These are single runs on a shared machine: the whole `.ci/run`, eight runs at a time, may cost
  more user time per run than measured here (memory bandwidth), and is to be timed by the lead.
