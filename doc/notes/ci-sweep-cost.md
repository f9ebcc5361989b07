# Threshold sweeps on the collapsed tf_core: the fall-backs to gmin stepping cost more than the points

Seen: after the cells' repeated units were collapsed into one kit instance each (tf_core about
186 kit transistors plus the comparators' 15 x 19), a point of a DC sweep of IIN cost about
12 ms, but a windowed threshold sweep (about 350 points) took 27 to 31 s against 13 s for a
fine sweep of 901 points from -6 to 66 uA.

Runs (scratch driver of tfbench.Core, tf_core at tt, 27 C, nominal devices, no flip-flop loads;
the trim bench's first three sweeps: code 0 fine from end to end, code 7 windowed +-0.6 uA about
T(0) - 7 uA, code 3 windowed +-0.3 uA about the line between them; wall-clock times on this
machine with 4 to 10 other ngspice runs of other work on its 8 cores, 2026-12-24):

| sweep plan | code 0 | code 7 | code 3 | fall-backs to gmin stepping |
|---|---|---|---|---|
| 1 uA between windows, 0.2 uA tapers over 1 uA (the plan before) | 13.4 s | 27.0 s | 31.4 s | 12 |
| the same with `.option itl2=300` | 17.8 s | 50.1 s | 49.0 s | 11 |
| 0.24 uA between windows, no taper | 11.5 s | 8.1 s | 14.0 s | 5 |
| 0.4 uA between windows, no taper | 8.3 s | 8.7 s | 14.7 s | 6 |
| 0.24 uA, 0.4 uA fine at both ends, `.option noopiter` | 13.8 s | 7.1 s | 18.0 s | 6 |

Cause: each fall-back (ngspice's "Starting dynamic gmin stepping", after the sweep point's
Newton iterations failed) costs about as much as 250 to 300 sweep points. They came at the first
point of every sweep (a DC analysis starts from a fresh operating point), at the second and third
points of most sweeps after the first one of a session, and, with 1 uA steps, at bends of the
plan inside the sweep. A longer iteration limit (itl2) did not keep them away, nor did fine steps
at the sweep's start (a trim run at tt with 0.4 uA of 0.08 uA steps at both ends: 22 fall-backs
in 9 sweeps, three at most sweeps' starts); the cause of the second- and third-point failures was
not found.

Fix (benches/tfbench.py): 0.24 uA (3 x 0.08) between windows and no tapers; no fall-back was
seen inside a sweep with it. Every window is still swept at 0.08 uA, a crossing found outside
its window is swept again in a window about it, and a slice that crosses VDD/2 more than once
fails (tfmeas.thresholds). The delay and stability benches' first sweep is windowed (+-0.8 uA
about the nominal code-4 thresholds) instead of 901 fine points; the tempco bench's search
sweeps step 0.2 uA (its 15 read points, the ideal thresholds, stay sweep points).

Left open: the two or three fall-backs at a sweep's start (about 3 s each at tt) are now about
half of a trim run's time (doc/ci-budget.md).
