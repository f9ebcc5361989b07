# Layout: three slices drawn (tf_slice3, slices 12, 13 and 14)

This drawing (rows 250 um long) was replaced by hand placement at a 25 um column pitch
(doc/notes/layout-column-pitch.md); what follows is the record of the first drawing. The choice of
slices and the bench of the drawn block below still hold.

Script: `layout/tf_slice3.py` (gdstk; `make layout` writes build/layout/tf_slice3.gds).
Schematic: `cells/tf_slice3.spice` (the four blocks of each slice, without the estimated Cwx on
X). tf_core instantiates it in place of tf_slice_12..14. Configuration of the drawn block:
`signoff/tf_slice3.toml` (kind analog); its bench `benches/tf_slice3_delay.sp`.
Plot: `doc/layout-tf_slice3.png`, generated from the GDS by `tools/plot_layout.py`.

## Which slices

Run: `signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=-10` on the schematic
(commit 274d52f, nominal devices, trim code 4, 2026-12-24). Worst figure t_dec_ns = 5.4513 ns:
slice 14's far step 0 -> T'+2 uA (far_up_14). The other far steps: slice 0 5.1168 (down), 4.1036
(up); slice 7 4.8478 (up), 4.4828 (down); slice 14 down 3.4542. Near 2 uA steps: slowest slice 0
(4.3211 up, 4.2625 down), slices 12 to 14 3.22 to 3.38 ns. Far steps are measured on slices 0, 7
and 14 only. The slowest slice by the bench's own figure is 14, so the block holds 12, 13 and 14
(also the slices with the most reference units: 29, 31 and 33).

## What is drawn

Rows bottom to top, each with its routing channel above it (pin strips rise on met1 to one met2
track a net, packed left to right; a net in more than one channel gets a met3 spine):
- refm0, refm1: the reference units' mirror devices (nfet W=1 L=2 on VBN), the three slices'
  93 units interdigitated: pairs of units share a drain contact, sources on VSSA between the
  pairs, the pairs dealt to the slices by their share (largest remainder), the odd unit of each
  slice in a short chain in the middle of refm1; a dummy device (every pin on VSSA, dropped by
  LVS) at both ends of each row.
- br: the three PMOS branches (W=16 mirror on VGP, W=32 cascode on VCP), side by side, same
  orientation, one finger each, ntap columns at both ends (latch-up rule LU.3).
- pt: the trim DACs' pfets. n: each slice's comparator nfets, its reference cascodes (one
  31-finger chain, drains on X) and its trim nfets. pc: the comparators' pfets. r1, r2: XMFB
  (l = 54 um) and XRPS (l = 27 um) straight, as the kit's cell draws them, so that each extracts
  as one sky130_fd_pr__res_high_po_0p35 of the schematic's w and l; XMFB's A end sits at its
  comparator's core and its X end 58 um away (X is the less sensitive of the two nodes).
- Slice 12 left (mirrored), 13 middle, 14 right; each comparator's core (clamps and input on X,
  stage-1 and stage-2 devices, inverters) lines up in the n and pc rows, and the branches sit
  at slice 13's core.
- X: in every channel its met2 track has a VSSA track on each side, one free level away; its
  met3 spine has a VSSA spine on each side, one free column away, tied to every VSSA track it
  crosses. The comparators' signal nodes A, S2, Q0, V take the lowest tracks.
- Ports labelled in the top cell on met3 (pin and label layers 70/16, 70/5), VGP on met2.

Not as the brief asked: the reference **cascodes** are not interdigitated. Interdigitated with the
other slices' (first and second drawings) they put 94 to 256 fF on each X and the extracted
delay went to 12 ns (doc/notes/layout-x-wiring.md). The mirror devices, which set each unit's
current and carry its matching, are interdigitated; the cascode's source carries the array's
wiring behind about 1/gm of the cascode.

Size: 250.3 um x 116.2 um (29,091 um2, the lvs check's figure), 517 transistor fingers and 6
resistors. Checks, `signoff run signoff/tf_slice3.toml --only drawn,faults` (2026-12-24, the
committed script): drc pass (KLayout deck on one thread, and Magic), lvs pass (netgen, unique
match), pex pass: 2049 fF of wiring in all (C only). Per net (the same extraction): X12
60.1, X13 59.3, X14 62.9 fF; A 10.7 / 11.8 / 10.4 fF; S2 7.4 / 8.0 / 7.1 fF; Q0 7.6 / 8.5 /
7.3 fF; V 5.1 / 5.6 / 5.0 fF; VGP 20.7 fF (the three branch gates' wiring). Fault missing_via
(tests/faults/missing_via.patch: the via1 from slice 12's XMN1 gate strip to the X12 track left
out) is caught by lvs (99 nets in the layout against 98).

## The bench of the drawn block

`benches/tf_slice3_delay.sp`: tf_slice3 with tf_bias, tf_split, 12 more tf_branch instances on
VGP (the core's gate load; their drains on VSSA), tf_core's estimated wire loads and MIM
decoupling on VGP, the bias lines and the supply, the bench conditions of architecture.md, trim
code 4, each output loaded by 10 fF and a dfrtp_1 D pin. It leaves out the other 12 slices'
comparators, trim DACs and units (static loads on the bias lines, behind their decoupling), so it
is faster than the whole core: on the schematic at ss_cold, -10 C its worst figure is 4.57 ns,
where the core's delay bench gives slice 14 5.45 ns (far up) and 3.38 ns (near up).

Thresholds: each T'_k by bisection on DC operating points (8 halvings of +-1.7 uA, 0.013 uA).
A `dc` sweep in a plain deck under signoff's .spiceinit (`set ngbehavior=hsa`, `set
ng_nomodcheck`) fell back to gmin stepping at every point: 521 of 521 points, 6 minutes for the
schematic run and more than 20 for the extracted one (scratch runs; the same deck without the
compatibility mode: 1 fall-back, 5 s). `ng_nomodcheck` is needed: without it the kit's ss models
stop the run (Pclm not positive). With bisection a run takes 23 s on the schematic (scratch,
ss_cold, -10 C) and the thresholds agree with the 0.05 uA sweep within 0.03 uA.

## Delay, extracted and schematic

`signoff sim signoff/tf_slice3.toml delay --corner C -j 2` and the same with `--schematic`
(2026-12-24; extracted: the committed drawing; nominal devices, untrimmed: code 4). t_dec_ns,
the worst of the 12 steps, in ns; the worst step is a far step 0 -> T'+2 uA in every run (slice
14's on the schematic; 12's or 13's extracted):

| corner | temp (C) | extracted | schematic | extracted, worst near step |
|---|---|---|---|---|
| tt | -10 | 6.47 | 3.95 | 4.78 |
| tt | 27 | 6.79 | 4.19 | 4.93 |
| tt | 100 | 8.64 | 5.48 | 5.27 |
| ss_cold | -10 | 7.40 | 4.57 | 5.45 |
| ss_cold | 27 | 7.65 | 4.77 | 5.52 |
| ss_cold | 100 | 9.40 | 6.05 | 5.77 |
| ff_hot | -10 | 5.91 | 3.61 | 4.35 |
| ff_hot | 27 | 6.28 | 3.84 | 4.53 |
| ff_hot | 100 | 8.17 | 5.11 | 4.98 |

The binding 10 ns holds in all nine extracted runs (9.40 ns at ss_cold, 100 C: 0.6 ns of
margin); the 7 ns stretch is missed in five (tt 100 C, ss_cold at all three temperatures, ff_hot
100 C). Drawing adds 2.5 to 3.4 ns, more than twice the 1.5 ns that architecture.md budgets for
the extracted wiring: mostly the comparators' inner nodes (doc/notes/layout-x-wiring.md).

The whole core with the extraction (the models configuration's delay bench, tf_core with the
drawn block and 12 schematic slices): `signoff sim signoff/tatflash.toml delay --corner ss_cold
--at temp=-10` (2026-12-24, the committed drawing, nominal devices, code 4): t_dec_ns = 7.578 ns
(slice 14's far step up; 5.451 ns on the schematic), slices 12 to 14's near steps 5.13 to 5.38
ns against 3.21 to 3.36 ns for slice 11, q_max_uans 2.844 (limit 6), t_spread_ns 0.750 (the
SNDR budget asks 1 ns rms at most), th_dev_lsb 0.075.

Not run: mismatch samples of the drawn block; the whole core's other benches with the
extraction (trim, tempco, startup, stability, staircase, power).
