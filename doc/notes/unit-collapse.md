# Units that only add: one kit instance with m = mult = N

Cause: ngspice copies the kit's model cards into every transistor instance. With every matched
unit a separate instance, tf_core held 2,241 transistors: a 482,770-line deck, about 100 s of
parsing and 2.5 GB a run, and the whole sign-off took 649 CPU-minutes (doc/ci-budget.md).

Fix: units that add at all four terminals are one kit instance with m = N and mult = N at the
unit's own W and L: the VBN diode (64 units) and the 128 copies that feed it, the VBP diode (8),
the regulated input and its copy (4 + 4), the VCP and VBC feeds, the splitter's pedestal (8),
boost (24 + 96), head (2 + 8) and PMOS diode (4), each slice's 5 + 2k reference units
(tf_refunit takes the count n) and each trim bit's 4/2/1 units. A cascoded unit is two such
instances, the N internal nodes between mirror device and cascode merged into one. The kit
divides its one mismatch draw by sqrt(l*w*mult), so the instance varies as the average of N
separate units does. tf_core is now 866 transistor instances (26 in tf_bias, 15 in tf_split,
55 a slice; the comparators' 21 a slice are not collapsed). No m= stands on a subcircuit of the
project's own.

Run that shows it (scratch decks, not kept in the project, 2026-12-24): 33 cascoded reference
units (nfet W=1 L=2 under nfet W=1 L=0.5, gates at 0.75 V and 1.1 V, drain at 0.9 V, operating
point at tt, 27 C, the kit's mismatch on with MC_MM_SWITCH=1 and `.option seed` 1 to 48) as 66
separate instances against one pair with m = mult = 33:

| | nominal (MC_MM_SWITCH=0) | mean, 48 seeds | sigma, 48 seeds |
|---|---|---|---|
| 33 separate units | 63.600 uA | 63.654 uA | 0.324 uA (0.51 %) |
| one instance, m = mult = 33 | 63.600 uA | 63.625 uA | 0.378 uA (0.59 %) |

Equal at nominal; the sigmas differ by less than the spread of a 48-draw estimate (about 10 %
each; over the first 16 seeds alone they read 0.33 and 0.49 uA, over the other 32 0.29 and
0.30 uA). What is not the same: N separate units draw N independent values, so a collapsed
array cannot show a single bad unit, only the array's mean; the matching figures of the
reference branches, diodes and trim bits are those means.

Cost: the staircase at tt on the collapsed cells took 5 min 34 s alone (`signoff sim
signoff/tatflash.toml staircase --corner tt`, 32 of 32), where the same deck took 10 min 13 s
before (under load, doc/ci-budget.md).
