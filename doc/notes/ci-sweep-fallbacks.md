# Threshold sweeps: where the fall-backs to gmin stepping come from (open)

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
