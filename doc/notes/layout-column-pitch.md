# Layout: tf_slice3 at a column pitch (slices 12, 13 and 14)

Script: `layout/tf_slice3.py` (gdstk; `make layout` writes build/layout/tf_slice3.gds). It
replaces the first drawing (doc/notes/layout-three-slices.md: 250.3 x 116.2 um, X 59 to 63 fF,
inner nodes 5 to 12 fF, extracted delay up to 9.40 ns). Plot: doc/layout-tf_slice3.png
(tools/plot_layout.py).

## What is drawn

Each slice is a column 25 um wide (26.1 um since the comparator's resize, last section): 12 left, 13, 14 right, abutted; every row holds the same
devices in each column. Size 80.4 x 112.7 um (9,132 um2 by the lvs check's figure, against 29,091),
521 transistor fingers and 6 resistors. Rows face each other in pairs across one routing channel
(the lower row's contacts rise to it, the upper row is drawn mirrored and its contacts fall to it).
Bottom to top:

| band | lower row | upper row |
|---|---|---|
| 1, 2 | reference mirrors | reference mirrors |
| 3 | reference cascodes (second half) | reference cascodes (first half), trim sink cascodes XMKC |
| 4 | comparator: XMN1R, XMCNR, XMCN | trim drivers (nfets), XMHN, XMRN, XMNP, XMN1P |
| 5 | comparator stages: XMNO1, XMNO0, XMN2, XMN1 | XMPO1, XMPO0, XMPL2, XMPL1 |
| 6 | comparator: XMPN, XMCP, XMCPR, XMRP, XMPP | trim drivers (pfets) and switches, bit by bit |
| 7 | trim units XMU2..0 | trim cascodes XMC2..0, XMHP, branch XM and XC |

- The reference mirror devices (W=1 L=2 on VBN) of the three slices and the trim DACs' fixed
  sinks XMK (the same unit on the same gate) are interdigitated across the three columns in four
  rows: pairs of units round a shared drain, dealt out by each drain's share (largest remainder),
  one odd unit at a row's end, a dummy (every pin on VSSA, dropped by LVS) at both ends of every
  row. The falling rows sit half a finger over, so that no gate strip meets a contact's strip.
- Each slice's reference cascodes sit in its column, two chains of 16 and 17 fingers: the drains
  (X) join on a met1 bus just past the gate bar, the sources on a met2 bus over the diffusion,
  where the source net's met3 spine lands. No X strip runs beside a source strip.
- The comparator is one group of four rows in its column. Its stages face each other across one
  channel (nfet under its pfet), at the column's right edge, next to XMFB's lane: A, S2, Q0 and
  V are each one short met2 track with the strips of its two or three devices.
- XMFB (l = 54 um) and XRPS (l = 27 um) stand upright in two lanes at the column's right edge,
  straight, as the kit's cell draws them. XMFB's A end sits on A's track; its X end lies beside
  the branch cascode and joins that device's drain strip (X over its whole 32 um) by a met2 stub.
  XRPS's PR end sits on PR's track, its PT end reaches PT's track by a met1 strip in its lane.
- X: one met2 track in each channel that it reaches, joined by a met3 spine in its column
  between two VSSA spines 1.2 um away.
- Wiring rule: in a channel each net has one met2 track; a role (a net without its slice, the
  same in all three columns) has one level, the lowest above the levels it must clear (a rising
  strip must end below a falling strip of another net beside it; the script stops if the rows
  ask for a cycle) and free of other tracks of that level within 1 um; the supplies have a track
  for each row. Tap rows: a met1 rail with a met2 rail over it, tied to VSSA and VDDA spines at
  both edges of the block; the tall branch row has a tap column at both ends of each column's
  segment (latch-up rule LU.3).
- Devices and sizes come from cells/tf_cmp.spice, tf_trim.spice, tf_branch.spice and
  tf_refunit.spice. Drawn from a scratch copy of tf_cmp with XMN1, XMN2, XMN1R and XMN1P at
  W = 2, L = 0.3 (the resize of the comparator's units), the block is 80.4 x 115.7 um and passes
  DRC and LVS against that schematic (`signoff run` of a scratch configuration, --only drawn,
  2026-12-25); the script stops with the row and its width if a row no longer fits its column.

## Extraction

C only, Magic, from `signoff run signoff/tf_slice3.toml -j 2 --out build/signoff/lay_run3`
(2026-12-25, commit 2a21998): each net's capacitance to every other net and to the substrate,
summed from the extracted netlist (build/signoff/lay_run3/netlists/tf_slice3.spice). 1356 fF of
wiring in all (2049 fF in the first drawing).

| node | slice 12 | slice 13 | slice 14 | limit (architecture) |
|---|---|---|---|---|
| X | 41.70 | 42.03 | 42.68 | 30 |
| A | 5.42 | 5.42 | 5.43 | 3 |
| S2 | 3.36 | 3.36 | 3.36 | 3 |
| Q0 | 2.65 | 2.65 | 2.65 | 3 |
| V | 1.15 | 1.15 | 1.15 | 3 |
| VPL (pfet bias) | 16.60 | 16.60 | 16.79 | 3 |
| VGN (N clamp gate) | 20.66 | 20.66 | 20.62 | 3 |
| NS (N clamp replica) | 15.33 | 15.31 | 15.31 | 3 |
| PT (P clamp replica) | 16.30 | 16.32 | 16.30 | 3 |
| PR (P clamp shift) | 3.16 | 3.16 | 3.23 | 3 |
| VGP (P clamp gate) | 21.51 | 21.50 | 21.43 | 3 |

Against the first drawing: X 60 to 63 -> 42 fF, A 10 to 12 -> 5.4, S2 7 to 8 -> 3.4, Q0 7 to 9 ->
2.7, V 5 to 6 -> 1.2. Not met: X (30 fF), A and S2 (3 fF), and the clamp and bias nodes.
- X12's 41.7 fF: 14.1 to VSSA (substrate, the shield spines and the VSSA tracks), 5.8 to VDDA,
  3.6 to the cascode sources, 3.5 to the branch cascode's source (its two contact columns side by
  side over 32 um), 2.8 to VCN, 1.5 to VCP, the rest under 1.1 each.
- The clamp and bias nodes each join 8 to 16 fingers of a replica (XMCNR, XMCPR 16, XMN1R 8) or
  gate every pfet unit (VPL): their contact strips alone come to several fF. They carry no
  signal: what they hold is a gate voltage, and their capacitance to VSSA keeps the clamp gates
  still when X steps against the clamps' Cgs. A 3 fF limit on them would need the replicas
  folded into far fewer, wider devices, a change of tf_cmp, not of the layout.

How the figures came down (scratch extractions of the script between commits, `signoff run` of a
scratch configuration --only drawn; X12, A, S2, Q0, V in fF):

| step | X12 | A | S2 | Q0 | V |
|---|---|---|---|---|---|
| first cut (commit 2c1b742) | 60.5 | 7.2 | 4.9 | 3.9 | 1.6 |
| stages reversed to sit at XMFB's lane, branch drain at the column's right | 56.7 | 5.9 | 3.7 | 3.0 | 1.4 |
| XMFB's X end on the branch drain instead of the X spine (spine 28 um shorter) | 52.4 | 5.9 | 3.7 | 3.0 | 1.4 |
| XMK into the mirror rows, channels 0.8 um from their rows (were 1.5) | 46.3 | 5.4 | 3.4 | 2.7 | 1.2 |
| cascode drains and sources on buses | 42.3 | 5.4 | 3.4 | 2.7 | 1.2 |
| trim drivers and switches bit by bit (commit fcee5af) | 41.6 | 5.4 | 3.4 | 2.7 | 1.2 |

Removing the two VSSA shield spines (scratch, first cut) left X's total unchanged (60.49 fF
against 60.48): the shields take the share that the substrate would.

## The reference cascodes interdigitated (not kept)

Scratch variant of the script at fcee5af: the three slices' reference cascodes and XMKC dealt out
like the mirrors across the three columns in two rows of pairs round a shared X contact (each row
facing an empty one: two facing rows of interleaved slices ask for crossing strips in every
order), with one full-width met2 track for each X. DRC and LVS pass; the extraction gives X12 81.7,
X13 84.9, X14 86.9 fF, twice the kept arrangement (41.6 to 42.4 in the same script): X12 gets
16.1 fF to VCN and 14.5 to X13 from the long tracks and the strips between the other slices'.
The drawn block's delay bench on it, `signoff sim` of a scratch configuration at ss_cold, 100 C
(2026-12-25): t_dec_ns 8.39 ns (far step up of slice 14; near steps 4.25 to 4.64 ns), against
7.69 ns for the kept arrangement at the same point. The kept arrangement has each slice's cascodes in its own
column; the mirror devices, which set the units' currents and carry their matching, are
interdigitated. layout_cascodes stays open.

## Delay of the drawn block, extracted

`signoff run signoff/tf_slice3.toml -j 2 --out build/signoff/lay_run3` (2026-12-25, commit
2a21998, nominal devices, code 4; the bench benches/tf_slice3_delay.sp): SIGNOFF PASS (drc, lvs,
pex, the delay rows at nine corner-temperature points, the missing_via fault caught by lvs).
t_dec_ns, worst of the 12 steps, ns:

| corner | temp (C) | column pitch (lay_run3) | first cut (lay_run1) | first drawing (layout-three-slices.md) |
|---|---|---|---|---|
| tt | -10 | 5.06 | 5.65 | 6.47 |
| tt | 27 | 5.34 | 5.97 | 6.79 |
| tt | 100 | 6.92 | 7.57 | 8.64 |
| ss_cold | -10 | 5.93 | 6.60 | 7.40 |
| ss_cold | 27 | 6.16 | 6.85 | 7.65 |
| ss_cold | 100 | 7.69 | 8.42 | 9.40 |
| ff_hot | -10 | 4.71 | 5.23 | 5.91 |
| ff_hot | 27 | 4.99 | 5.53 | 6.28 |
| ff_hot | 100 | 6.51 | 7.13 | 8.17 |

The binding 10 ns holds at all nine points with 2.3 ns of margin at the worst (ss_cold, 100 C,
a far step 0 -> T'+2 uA); the aim of 8.5 ns holds at all nine; the 7 ns stretch is missed at
ss_cold, 100 C alone (it was missed at five points). The schematic gave 3.61 to 6.05 ns at the
same points on 2026-12-24 (layout-three-slices.md), so drawing now adds about 1.1 to 1.6 ns
(2.5 to 3.4 before; the budget is 1.5 ns); at ss_cold, 100 C the schematic today reads 5.93 ns
(`signoff sim signoff/tf_slice3.toml delay --corner ss_cold --at temp=100 --schematic`,
2026-12-25): 1.77 ns added there, over the 1.5 ns budget. The first cut (commit 2c1b742,
`signoff run ... --out build/signoff/lay_run1`, SIGNOFF PASS) read 5.23 to 8.42 ns, worst at
ss_cold, 100 C; commit fcee5af (lay_run2) 4.70 to 7.69 ns. CPU time of the whole configuration (drc, lvs, pex, nine delay
runs, the fault): 549.2 s user (lay_run3, /usr/bin/time, machine shared with other runs).

## The undrawn slices

tools/gen_slices.py writes cells/tf_slices.spice with tf_cmp_wired, the undrawn slices'
comparator: tf_cmp's devices read from cells/tf_cmp.spice, with a capacitor to VSSA on each
inner node of the table above (slice 12's figures). tf_cmp itself carries none, so tf_slice3's
LVS sees no ideal element. Each undrawn slice's Cwx on X is the least-squares line through the
three drawn X against their unit counts (35.8 fF for slice 0's 5 units to 42.6 fF for 33; it
was 25 fF on every slice). A change of tf_cmp needs `make slices` (CI compares the generated file).
benches/stability.py probes XMFB in tf_cmp_wired too, in a copy of cells/tf_slices.spice.

The whole core with these estimates and tf_slice3 extracted, `signoff sim signoff/tatflash.toml
delay --corner ss_cold --at temp=100 -j 2` (2026-12-25, commit 2a21998 with this generator's
cells/tf_slices.spice; nominal devices, code 4): t_dec_ns 8.25 ns (slice 14's far step up; slice
7's 7.19, slice 0's far step down 6.85), near steps 4.30 to 4.63 ns on slice 11 (estimates)
against 4.20 to 4.44 on slices 12 to 14 (drawn), t_spread_ns 0.40, q_max_uans 2.19,
th_dev_lsb 0.075; 145.3 s user. The stability bench with the probe in tf_cmp_wired,
`signoff sim signoff/tatflash.toml stability --corner tt -j 2`: pm_deg 66.6 (slice 14's
comparator, drawn), slice 0's (tf_cmp_wired) 68.2; 73.1 s user.

## Not run

Mismatch samples of the drawn block; the whole core's delay at the other eight points and its
other benches (trim, tempco, startup, staircase, power, model) with the new estimates; the
stability bench at ss_cold and ff_hot; `make datasheet-plots` (it needs a whole run of
tatflash): the PNG was made by tools/plot_layout.py's plot() from the GDS of commit 2a21998.

## With the resized comparator (column pitch 26.1 um)

The comparator's resize for offset (input and second-stage units W = 2, L = 0.3, pfet units
W = 2, L = 1, stage 1 at 20 uA: doc/design-comparator.md) and its bias copies XMRN and XMNP at
W = 3, L = 3 (the start-up bench's idle currents: doc/notes/bench-startup-comparator-idle-current.md)
no longer fit a 25 um column: the script stopped on row p2 (20.81 um of devices against DEV_W =
20.2), and with XMRN at W = 4, L = 4 on row n3 (21.80 um; 23.71 um in row n2). Kept: XMN1P
moved from row n3 to row n2, the column 26.1 um with DEV_W 21.3 (row n3 21.26 um with XMRN and
XMNP at 3/3) and the resistor lanes 1.1 um further right. Block 83.7 x 118.1 um (9,959 um2 by
the lvs check's figure), 533 fingers and 6 resistors.

`signoff run signoff/tf_slice3.toml` (2026-12-25, this drawing, the resized cells, 8 cores):
SIGNOFF PASS (drc, lvs, pex, the nine delay points, the missing_via fault caught); 624.5 s user.
t_dec_ns (extracted, nominal devices, code 4): tt 5.14 / 5.45 / 6.82, ss_cold 5.83 / 6.19 /
7.79, ff_hot 4.82 / 5.09 / 6.33 ns at -10 / 27 / 100 C: at most 10 with 2.2 ns to spare, the
8.5 ns aim met, the 7 ns stretch missed at ss_cold, 100 C. Extraction (the same sums as above,
fF): X 42.62 / 42.85 / 43.39 (slices 12 / 13 / 14), A 9.25, S2 3.82 (3.75 in slice 14), Q0 2.53,
V 1.15, VPL 22.9, VGN 21.7, NS 16.6, PT 16.1, PR 2.8, VGP 20.9 to 21.0. A grew from 5.4 to
9.3 fF with the larger devices it joins (XMPL1 and XMN1 at five units, XMN2 at W = 2, L = 0.3).
tools/gen_slices.py carries these figures (slice 12's) into the undrawn slices' tf_cmp_wired and
their Cwx (37.9 to 43.3 fF).
