# Layout: the first drawings of tf_slice3 doubled the decision delay (wiring on X and A)

Seen: the first drawing of slices 12 to 14 (commit "tf_slice3: first drawing", one device a
finger, every reference unit (mirror and cascode) interdigitated along rows of 165 um, straight
58 um poly resistors) passed DRC and LVS, but the C-only extraction put 200 to 256 fF of wiring on
X12..X14, and the second drawing (units in separate mirror and cascode rows) still 94 to 130 fF
on X and 28 to 36 fF on the comparators' stage-1 node A. The drawn block's own bench,
`signoff sim signoff/tf_slice3.toml delay --corner ss_cold --at temp=-10` (scratch runs,
2026-12-24), gave t_dec_ns = 12.06 ns extracted (second drawing) against 4.57 ns on the
schematic; the near 2 uA steps took 8 to 9 ns instead of 3.

Cause: two things, measured apart on the schematic with lumped capacitors added to a scratch copy
of the bench's netlist (ss_cold, -10 C, nominal devices, untrimmed code 4):
- X: each slice's 29 to 33 reference cascodes, interdigitated with the other two slices', put
  each X on some 200 um of shielded met2 track plus the pin strips beside their neighbours'. 50 fF
  on each X alone: 5.81 ns (schematic 4.57).
- The comparator's inner nodes: tf_cmp runs its stages at 4 uA units into minimum-size
  inverters, so 15 fF on A, 12 fF on S2 and Q0 and 8 fF on V alone gave 7.30 ns; with the 50 fF on
  X, 8.42 ns. A spread comparator (its nfets, pfets and resistor each in its own long row) put
  that much on them.

Fix (layout/tf_slice3.py as committed):
- The reference mirror devices (the units' current-setting devices, W=1 L=2 on VBN) stay
  interdigitated across the three slices, in pairs round a shared drain, with a dummy at both
  ends of each row; the cascodes (W=1 L=0.5 on VCN, drains on X) sit with their own slice as one
  31-finger chain. The cascode's source m carries the mirror array's wiring, at about
  1/gm of the cascode (1.5 kOhm at 66 uA), which costs nothing in speed.
- Every kit instance with m = mult = N is one diffusion with N fingers (shared contacts).
- XMFB and XRPS were folded into 4 and 2 series segments for one step (LVS merges series
  resistors), and are drawn straight again: each segment is a kit device with its own end
  resistance, and 4 x 13.5 um came to 62.4 kOhm against 59.2 kOhm for one 54 um device (ngspice
  op, ss, res high, -10 C, scratch), 5 % off the schematic. Straight, XMFB's A end sits at the
  comparator's core and X takes the 58 um.
- Each slice's comparator core (the clamps and input on X, the stage-1 and stage-2 devices,
  the inverters) lines up in the n and pc rows at one x; in every channel the signal
  nodes A, S2, Q0 and V take the lowest tracks, and their strips keep 0.6 um from neighbours.
Result: X 59 to 63 fF, A 10 to 12 fF, S2 7 to 8 fF, Q0 7 to 9 fF, V 5 to 6 fF (extraction of
the committed drawing). The extracted delay at ss_cold, -10 C, same bench, through the steps:
12.06 ns (second drawing), 10.23 (chains, cascodes with their slice), 8.38 (cores lined up),
7.73 (signal nodes on the lowest tracks), 7.24 (0.6 um beside their strips, folded resistors);
the committed drawing's figures are in doc/notes/layout-three-slices.md.

Open: tf_cmp's schematic carries no wire load on its inner nodes; the 47 fF on A, S2, Q0 and V
of the lumped run added 2.73 ns at ss_cold, -10 C (about 0.06 ns per fF). The schematic delay of
the 12 undrawn slices is optimistic by about as much as the drawn slices show, until tf_cmp is
sized for 5 to 10 fF of wiring on each inner node (its schematic, not this layout, would carry
those estimates).
