# Top-level decks with tf_logic: three times the CPU time, twice the memory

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

Both decks cost about 3.2 times as much, for 2.2 times the transistors of the whole deck.

**Cause.** Most of it is ngspice's set-up, not the transient. The same two staircase decks run
by hand (`ngspice -b`, the run.sp that signoff wrote, transient cut to 100 ns, `rusage all`):

| | tf_convert | tf_logic |
|---|---|---|
| subcircuit and parameter expansion | 92.5 s | 498.6 s |
| netlist parsing | 25.5 s | 121.2 s |
| analysis (operating point and 100 ns) | 37.6 s | 94.1 s |
| user CPU of the run | 128.1 s | 588.8 s |
| memory | 2.18 GB | 4.60 GB |

The expansion grows faster than the transistor count (5.4 times for 2.2 times): every kit
transistor is a subcircuit with its own parameter set, and each one costs more the more there
are. The analysis grows about as the transistor count (2.5 times).

**What was done.** The logic is kept small (doc/design-logic.md: enable flip-flops on the kit's
multiplexed-input flip-flop, registers without reset where nothing needs one, no read-back
multiplexer); its idle registers hold, which lowered the logic's power from 0.0746 to 0.0691 mW
(power deck, same conditions, first cut against the kept one) but not the CPU time (763 s and
656 s for the first cut, 3989 transistors). The trim registers alone are 1680 transistors (30
sdfrtp and 15 sdfstp). Latches for the trim registers, or a clock gate for each slice, would take
a few hundred transistors off; they were not tried, because they would put latches and gated
clocks through the logic's OpenROAD flow.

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
