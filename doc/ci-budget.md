# CI budget: every run and its measured time

Target 30 minutes on 8 cores, hard limit 120. Times below are wall-clock times measured on this
machine (8 cores) with `signoff sim` on 2026-12-24, while 3 to 9 other ngspice runs shared the
cores (as in the whole sign-off, which runs one run a core). Renewed whenever a bench changes.
What made the benches this cheap, and what they cost before, is in doc/notes/ci-time-out.md.

## Cost drivers measured here (tf_core at tt, scratch decks)

- Parsing: ngspice spends about 100 s expanding and parsing tf_core with the kit's models in the
  plain mode that DC sweeps need. Each command bench parses its deck once and drives one ngspice
  process through all its analyses (benches/tfbench.py, Session).
- A DC analysis starts with a fresh operating point (about 900 Newton iterations, 5 s); a sweep
  point costs about 8 iterations (about 60 ms). Where the sweep's step size jumps, or at the first
  points after a change of trim code, ngspice often falls back to gmin stepping (about 5 s each,
  several a sweep). A fine sweep from -6 to 66 uA (901 points) takes 33 to 55 s; a windowed one
  (about 300 points) 15 to 55 s.
- Transients: time step capped at 0.25 ns (about 4.4 time points a ns for tf_core in the delay
  deck).

## Runs

| run | count in `signoff run` | measured time a run | note |
|---|---|---|---|
| install, make logic, make tables, make test, pending list | 1 | 7 s | clean clone, 2026-12-24 |
| staircase (staircase_typ and staircase share it) | 3 corners | 10 min 13 s at tt, 12 min 6 s at ss_cold | tran 1060 ns, 0.25 ns cap |
| fault no_pedestal (reruns staircase_typ) | 1 (tt) | 12 min 26 s (746 s, in the whole run) | caught |
| power | 1 (tt) | 6 min 47 s | tran 800 ns |
| delay | 9 (3 corners x 3 temperatures) | 9 min 50 s at tt, 27 C; 11 min 25 s at ss_cold, -10 C | one fine sweep, then 2.58 us of transient |
| trim | 30 (3 corners x 10 samples) | 8 min 40 s at tt, 8 min 31 s at ss_cold (nominal devices) | 9 sweeps, 3 363 points |
| tempco | 15 (3 corners x 5 samples) | 6 min 48 s at tt, 4 min 48 s at ss_cold (nominal devices) | 3 search sweeps, 3 threshold sweeps |
| stability | 3 | 4 min 28 s at tt, 9 min 2 s at ss_cold | one fine sweep, 8 AC runs |

## The whole run

`.ci/run` on a clean clone (commit 0e3b192, 2026-12-24, 8 cores; one scratch ngspice run shared
the machine for about 8 minutes): install, build and tests 7 s; the rows (`spec`, 61 runs) 5 201 s (87 minutes); then the planted fault's
rerun of the staircase at tt, 746 s (caught: staircase_typ failed with the pedestal left out).
In all 99 minutes 14 s (649 minutes of CPU): over the 30-minute target, and 21 minutes inside
the 120-minute limit. Its verdict was SIGNOFF FAIL: one failed run (delay at ff_hot, -10 C)
left the row threshold_code4 without a figure and with no pending row; the row was added to
signoff/pending after the run, and the whole run was not repeated with it. Under eight runs at
once each run took about twice its time alone: a delay run about 20 minutes, a trim run about 11. Ten runs failed early (tf_cmp's second DC state,
doc/notes/tf_cmp-hang-cold-mismatch.md); once they finish, the run will take longer.

The commits after 0e3b192 changed pending rows, documents, docstrings and the Python around the
decks (an unused argument, one helper for the saved vectors, the sequencer's search step moved
into tfmeas with tests); the decks the command benches write were compared before and after
(fixture text at two code sets, with and without the flip-flop loads) and are the same, so the
run above stands for their simulations; it was not repeated.

An earlier whole run (commit d171236) ran out of memory: see doc/notes/ci-out-of-memory.md.

Open: the trim runs (30 of about 11 minutes under load) are nearly half of the time; next to cut are
their per-sweep costs (fresh operating point and gmin fall-backs, about 20 s a sweep) and the
2 minutes of parsing a run.
