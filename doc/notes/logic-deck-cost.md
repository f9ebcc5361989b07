# Top-level decks with tf_logic: two to three times the CPU time, twice the memory

**Seen.** With tf_logic (4052 transistors) in place of tf_convert (1182) in cells/tatflash.spice,
the staircase and power decks at tt (`/usr/bin/time -v signoff sim signoff/tatflash.toml
staircase --corner tt`, and `... power --corner tt`, this machine, 2026-12-25, with other
simulations running beside them):

| deck | logic | user CPU | largest resident set | figure |
|---|---|---|---|---|
| staircase | tf_convert, trim pins from the bench | 249.9 s | 1.66 GB | codes_ok 32 |
| staircase | tf_logic | 790.8 s | 3.44 GB | codes_ok 32 |
| power | tf_convert, trim pins from the bench | 215.4 s | 1.66 GB | total_mw 3.1364 (logic 0.0223) |
| power | tf_logic | 683.6 s | 3.44 GB | total_mw 3.1832 (logic 0.0691) |

Both decks cost about 3.2 times as much here, for 2.2 times the transistors of the whole deck
(2.17 times when the two staircase decks ran side by side, below).

**Cause.** The transient: every Newton iteration evaluates every transistor, and the logic's
4052 are each a kit subcircuit carrying its own copy of the model card. A first reading of the
cause was wrong, and is corrected here: two staircase decks run by hand (`ngspice -b` on the
run.sp that signoff wrote, transient cut to 100 ns) gave 92.5 s of subcircuit expansion with
tf_convert and 498.6 s with tf_logic, but those hand runs had no .spiceinit, so ngspice ran in
its plain mode; signoff runs every plain deck with `set ngbehavior=hsa` in the run folder's
.spiceinit, and in that mode the expansion is cheap. Measured again (2026-12-25, this machine,
the run.sp and cells.spice of the staircase run of the whole run of 6f296cc at tt, with
tf_convert (A) or tf_logic whole (B); a .spiceinit with ngbehavior=hsa, one thread;
`/usr/bin/time` and `rusage all`):

| | A: tf_convert and ties | B: tf_logic whole |
|---|---|---|
| subcircuit and parameter expansion | 5.8 s | 16.6 s |
| netlist parsing | 2.0 s | 6.5 s |
| user CPU, operating point only | 21.6 s | 54.1 s |
| user CPU, the bench's whole transient (876 ns) | 497.7 s | 1081.2 s |
| of it, matrix load (device evaluation) | 350.8 s | 769.1 s |
| transient time points (rejected) | 13 617 (3 329) | 11 121 (2 588) |
| Newton iterations | 44 168 | 37 456 |
| largest resident set | 1.66 GB | 3.44 GB |

A and B ran side by side on a host that then ran this deck about twice as slowly as it had hours
before (A: 249.9 s in the first table, the same deck); the ratio, 2.17, is the measure. B takes
fewer time points and iterations than A, and 2.6 times A's device-evaluation time per
iteration: the cost is the logic's transistors themselves, evaluated at every iteration whether
they switch or not. Per deck mode (the tf_logic netlist alone, operating point, this machine):
expansion 10.9 s with ngbehavior=hsa, 14.4 s with hs, 13.2 s with spe, and 389 to 475 s in the
plain mode and with ps, lt, kf, eg or a alone. The command benches run in the plain mode (their
DC sweeps need it: doc/notes/bench-ngspice-modes.md), where the expansion does grow faster than
the instance count; the two plain decks with logic (staircase, power) do not.

Tried on deck A's first 200 ns, to cut the transient rather than the logic: `.option
method=gear` 203.6 s and `.option bypass=1` 191.3 s, against 184.5 s with neither; no gain, and
neither kept.

**What was done.** The logic is kept small (doc/design-logic.md: enable flip-flops on the kit's
multiplexed-input flip-flop, registers without reset where nothing needs one, no read-back
multiplexer); its idle registers hold, which lowered the logic's power from 0.0746 to 0.0691 mW
(power deck, same conditions, first cut against the kept one) but not the CPU time (763 s and
656 s for the first cut, 3989 transistors). The trim registers alone are 1680 transistors (30
sdfrtp and 15 sdfstp). Latches for the trim registers (the kit's dlrtp_1 has 20 transistors,
sdfrtp_1 36 and sdfstp_1 40) would take about 900 of the 4052 off, which by the table below would
cut a staircase run with tf_logic whole by about a fifth, not to the stand-in's cost; they were
not tried, because they would put latches and gated enables through the logic's OpenROAD flow.

**What the decks carry now.** Each of the five top-level runs of a whole sign-off (staircase at
three corners, power, and the no_pedestal fault's rerun of staircase_typ) would cost about 470 to
540 s more with tf_logic whole: about 44 CPU-minutes a whole run (4 x 541 s + 468 s, measured with
other simulations beside them), and 3.44 GB a run. With the model bench's 30 runs (its 15 and the
trim_msb_2units fault's 15, about 80 to 100 s each) that takes the whole run past its 200
CPU-minutes. So the staircase deck carries the logic that acts in it, as the specification's
check puts it ("whatever logic acts during the run"): no calibration runs there and the trim port
sits at 0, so tf_convert's netlist converts as kit transistors and the trim registers, which only
hold their reset code 4, are ties through 100 Ohm in tf_logic's place under the tatflash top
(benches/tf_logic_convert_only.inc; tf_convert alone is synthesised by tools/synth_convert.ys).
The power deck carries tf_logic whole: every register of the product is clocked there and burns
its share, and it is the one transistor deck that carries tf_logic whole. Staircase at tt with the
stand-in: codes_ok 32, 343.2 s of user time, 1.66 GB (`signoff sim signoff/tatflash.toml
staircase --corner tt`, 2026-12-25, machine shared). A staircase deck with tf_logic whole stays on
signoff/pending (staircase_logic), with the one run above (codes_ok 32 at tt) as its figure.
