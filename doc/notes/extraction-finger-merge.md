# Command benches: the drawn block's parallel fingers merged into one kit instance each

Seen: with the drawn block tf_slice3 in every bench as its extraction, the whole sign-off ran
about 251 run-minutes against the 200 CPU-minute budget (doc/ci-budget.md). Magic writes every
gate finger as its own kit transistor: the block's extraction has 523 transistors and resistors
where its schematic has 160 instances (the interdigitated reference units alone are 93 mirror
and 93 cascode fingers), so tf_core went from 871 kit instances to 1234.

Cause: ngspice copies the kit's model cards (every length and width bin, with their parameter
expressions) into each kit instance, and that expansion grows faster than the instance count.
Measured here (scratch decks of one nfet W=1 L=0.5 repeated, tt header of the sign-off, ngspice's
`rusage`, machine shared with 5 other runs): 200 instances 1.3 s of subcircuit and parameter
expansion, 800 instances 14.1 s. The trim deck of tf_core at tt: 31 s of expansion and parsing
with the extraction as written, 12 s with its fingers merged.

Fix: every command bench (delay, trim, tempco, startup, stability) includes the listed cells
through tools/spice_parallel.py (tfbench.merged_cells), which merges kit MOSFET instances of one
subcircuit that share gate, bulk and the drain-source pair (either order), model and every
parameter but the junction geometry and copy counts, into one instance with m and mult summed,
each node keeping its total junction area and perimeter. One instance with m = mult = N is the
kit's way of writing N parallel units (known-facts: 64 units against one m = 64 instance, equal
at nominal, the same sigma over 12 seeds). The extraction's capacitors, resistors and every
non-parallel device are unchanged. Tests: tests/test_spice_parallel.py. The plain decks
(staircase, power, tf_slice3_delay) are composed by signoff and still simulate the extraction as
written.

Check (2026-12-24, nominal devices, `signoff sim signoff/tatflash.toml BENCH --corner tt`, cells
of commit 25a8621, the same machine load for both):

| bench | fingers as extracted | fingers merged | figures |
|---|---|---|---|
| trim (`--samples 0`) | 239.8 s user CPU | 146.7 s | all 135 printed figures equal to 4 decimals |
| delay (27 C) | 384.2 s | 270.8 s | all 146 printed figures within 0.001 (ns, uA ns, uA, LSB) |

A first cut averaged each finger's ad and as without turning round the fingers written the other
way (drain and source swapped, as Magic alternates them): the junction areas of edge fingers then
moved between drain and source nodes, and the drawn slices' delays came out 0.02 to 0.05 ns
longer than with the fingers as extracted. The merger now takes each finger's drain junction to
the node it sits on (test_a_reversed_finger_brings_its_junctions_to_the_nodes_they_sit_on), and
the delays agree to 0.001 ns.

With mismatch on, a merged group takes one draw scaled by 1/sqrt(N) where the extraction had N
independent draws: the same distribution, but not the same sample, so each fixed-seed sample's
figures differ from those of the runs before this change.
