# Threshold sweeps: where the fall-backs to gmin stepping come from

Seen: a trim run at tt (`signoff sim signoff/tatflash.toml trim --corner tt --samples 0`, nominal
devices, cells of commit 50c2d88, 2026-12-24, load average about 2) made 24 fall-backs to
dynamic gmin stepping in its 10 DC sweeps, 104 s of user CPU. Per sweep (its log): one at the
first point of sweeps 1 and 2 and 8, one at each of the first three points of the other seven.
A scratch driver of the same sweeps (benches/tfbench.py as committed, same deck) timed them:
parse 8.5 s; sweeps with one fall-back 4.0 to 5.4 s, with three 7.5 to 8.5 s; 78 s wall in all.

What the ngspice source says (dctrcurv.c, cktop.c of ngspice, read, not changed): every DC
analysis starts its first point in MODEINITJCT, from the devices' junction guesses and not from
the last solution, and a point whose Newton fails goes to CKTop again from MODEINITJCT; dynamic
gmin stepping zeroes the node voltages and states first. So one fall-back a sweep comes with a
separate `dc` analysis whatever its start; an `op` before the `dc`, or ordering the sweeps, does
not give it a start. Only one DC analysis for several codes would, and ngspice's nested sweep
also restarts in MODEINITJCT at each outer step.

Scratch probes (one ngspice session on the trim deck at tt, windows +-0.3 uA about the code-4
thresholds; G a fall-back, R a reference point printed by ngspice):

| sequence | first points |
|---|---|
| first sweep after the parse, code 0 | G R R ... (one fall-back) |
| the same sweep again, up or down, with or without re-`alter`ing the window sources, vplo, vpc, vpm, ven, ipwl (each group alone) | G R R ... |
| T0 alone to 1.8 V and back (one trim pin), sweep again | G R R ... |
| all 15 slices to code 1, then code 2, then code 2 again (through Core.sweep) | G R G R G R ... in each, also in the sweep with unchanged codes |
| no windows, three pins changed (raw `dc`) | G R |

So the second- and third-point fall-backs follow a change of many trim pins and then stay in
every later sweep, even with the codes unchanged; they are not the sweep's direction and not the
window sources' `alter`. Their cause was not found. `.option gminfactor=100` (the dynamic
stepping's factor; scratch driver, whole trim sequence): 25 fall-backs, 73 s against 78 s wall,
not taken (within the machine's noise, same count).

Worth: the two extra fall-backs of a sweep cost about 4 s; removing them from the seven sweeps
that have them would take about 28 s (a third) off a trim run at tt. Next probes, not run: which
number of changed pins starts them; whether a session that changes codes only through pins of
one level (all 0 or all 7) keeps them away.

## The DC iteration limit, and source stepping (2026-12-24)

The first point of every `dc` is solved by Newton from the junction guesses with at most itl2
iterations (dctrcurv.c), and a fall-back to CKTop follows when that fails. Trim bench at tt,
`--samples 0`, cells and benches of commit 25a8621 with `.option itl2=N` added to the fixture,
four runs side by side on the shared machine (load about 5), wall time from the run folders:

| itl2 | fall-backs (dynamic gmin) | wall time |
|---|---|---|
| 50 (ngspice's default, as committed) | 23 | 3 min 10 s (186.9 s user CPU) |
| 100 | 23 | 3 min 08 s (185.2 s user CPU) |
| 200 | 21 | about 3 min 30 s (206.1 s user CPU) |
| 500 | 23 | 5 min 04 s (301.2 s user CPU) |

A larger limit does not let Newton converge from the junction guesses; it only spends more
iterations before the fall-back. Scratch ngspice runs of the trim deck (three `dc` of 301 points
after a change of three trim pins, machine shared by 8 runs, ngspice's `rusage`): analysis time
34.4 s as committed, 32.2 s with `.option noopiter`, 45.4 s with `.option gminsteps=0` (source
stepping in place of gmin stepping), 38.0 s with noopiter and itl2=20. None was taken: the
machine's noise is as large as the gains. What did cut the cost was the instance count
(doc/notes/extraction-finger-merge.md).

An operating point before a sweep (2026-12-25, scratch, the trim deck of commit 605839d with the
fingers merged, tt): three trim pins changed, then `alter vsw dc=0`, `op`, and the sweep from
index 0: the `op` fell back once and the sweep still fell back three times, as without it
(ngspice's messages in the two logs). Not taken.

## The cause of the second- and third-point fall-backs, and the fix (2026-12-25)

Scratch decks (the trim deck of a tt run of the whole run of a460375, one ngspice batch process
each, user CPU from `/usr/bin/time`), sweeps of a few points with the sweep source off, so that
the circuit is the same at every point: a `dc` of 1 point made 1 fall-back, of 2 points 2, of 3,
4 or 6 points 3. So Newton fails at the second and third points even from the exact solution of
the same circuit, and the trim pins have nothing to do with it. (It is not every sweep: the 30
trim runs of the whole run of a460375 made 11 to 30 fall-backs in their 10 sweeps, 1.1 to 3 a
sweep; the earlier probes above, on older cells, saw one in some sweeps.) The same with a plain current
source swept in place of the B-source, without KLU, with the two 1 nH supply inductors replaced
by resistors, with `.option rshunt` of 1e7, 1e9 or 1e12 Ohm, and with itl2 = 200 or 2000.

What changed the count was the integration order: with `.option maxord=1` a `dc` of 4 points
made 2 fall-backs, not 3. A DC sweep rotates ngspice's state vectors at every point
(dctrcurv.c), maxord + 2 of them, and after the first point copies that point's states into
only one of them; so the second and third points most likely start from state vectors that
still hold points of the previous analysis (or nothing, after the parse), and their Newton
fails. With maxord=1 one vector fewer is recycled. (Which device reads the stale vector was not
traced.) DC has no integration order, so the sweep's solution is
the same: two sweeps of 61 points (three trim pins changed between them) agreed with the
default's within 1.6 nV and 0.1 uV.

Each fall-back then runs CKTop from scratch (dynamic gmin stepping zeroes every node voltage
and state, cktop.c). Source stepping (`gminsteps=0`) found the same points in less time on this
deck. The same two sweeps under several options, in two batches of four and five runs side by
side (user CPU including the 12 s parse; the first two rows below from one batch, the last two
from the other, so the rows compare within a batch better than across):

| options | fall-backs | user CPU |
|---|---|---|
| defaults (gminsteps=1: dynamic gmin stepping; maxord=2) | 6 | 37.2 s |
| maxord=1 | 4 | 31.9 s |
| gminsteps=0 | 6 (source stepping) | 28.8 s |
| gminsteps=0 maxord=1 | 4 (source stepping) | 20.0 s |

Also run, not taken: spice3 gmin stepping in a few steps (gminsteps = 2, 3 or 4), which failed
at every fall-back and went on to source stepping: gminsteps=2 35.5 s and gminsteps=4 35.9 s
(first batch); with maxord=1, gminsteps=3 22.0 s (first batch) and gminsteps=2 26.5 s (second).

Taken: benches/tfbench.py sends `option gminsteps=0 maxord=1` before each DC sweep and
`option gminsteps=1 maxord=2` (ngspice's defaults) after it, so that the transient and AC
analyses of the same session are as before; the `option` command changes the loaded circuit
(checked: 2 source-stepping fall-backs a sweep, then 3 dynamic ones in a sweep after the
restore). A sweep that source stepping cannot start aborts, and the bench fails on it.

Effect (`signoff sim signoff/tatflash.toml BENCH --corner tt`, its 10 or 5 mismatch samples, the
committed benches in one worktree and the changed ones in another, run side by side on the
8 cores, user CPU of the whole command):

| bench | as committed | with the sweep options | figures |
|---|---|---|---|
| trim (10 runs) | 2711.9 s | 1614.8 s | thresholds within 0.0006 uA, every printed figure within 0.0001 |
| tempco (5 runs) | 907.6 s | 552.3 s | identical (one sigma's fourth digit) |
| stability (1 run) | 186.6 s | 162.9 s | identical |
| delay (3 runs) | 952.8 s | 933.3 s | identical (its one sweep is a small part of a run) |

In the whole run of 900aaeb the trim runs made 8 to 16 fall-backs (all by source stepping) in
their 8 sweeps, at most 2 a sweep.
