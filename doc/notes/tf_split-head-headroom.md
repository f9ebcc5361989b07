# tf_split: head NMOS in triode (VCN too low, then VGP too low at ss_cold)

Cause 1: with VCN at 0.82 V the head's NMOS mirror devices sat at Vds = 0.07..0.17 V at 60 uA, in
triode, and the 3 mV between the diode's and the output's drains gave -2.0 uA on every branch at
IIN = 60 uA (tt, X = 0.9 V). Fix 1: VCN raised to ~1.1 V (VCN diode W/L = 0.5/16), head cascodes
widened to W/L = 16/0.5.

Cause 2: the output cascode's drain is VGP, which is VDDA minus the PMOS diode's Vsg: 0.29 V at
ss_cold, 1.62 V, IIN = 60 uA. Under VCN the head's internal drains sat at 0.35 V, above VGP, so the
output cascode left saturation: -2.0 uA at IIN = 60 uA (ss_cold). Fix 2: a local cascode bias VCH
(~0.95 V at tt, 1 uA units into W/L = 1/20 diodes) puts the head's drains at ~0.23 V; the branch
and PMOS diode devices widened to W/L = 16/0.5 (VGP >= 0.32 V at ss_cold); head NMOS units
W/L = 6/0.5. After the fixes the worst branch error is -0.61 uA (ss_cold, X = 1.05 V, IIN = 60 uA).

## Cause 3 (review R17): output cascode and head copy squeezed under VGP at ss_cold, top of range

Status: fixed in the second round (section "Fix" at the end); the first round's candidate below
slowed slice 0 and was withdrawn.

Runs: scratch deck `split` (tf_bias + tf_split + the branches of slices 0 and 14 into X held at
0.75 or 1.05 V by ideal sources, IIN with the bench's 10 MOhm, nominal devices, DC operating
points; Vdsat is the kit model's), scratch deck `settle` (the same with all 15 branches, VGP/VCP
wire and decoupling as in tf_core, IIN steps with 1 ns edges into 200 fF || 10 MOhm; time from the
step's midpoint until the branch current stays within 0.2 uA, in brackets within 2 uA of its
final value). Cells as committed here (Iu = 8/7 uA, first-cut head sizes), ss_cold, X = 0.75 V:

| IIN | branch error | VGP | V(no) | VGP - V(no) | Vdsat of the output cascode | XPD Vsd - Vdsat |
|---|---|---|---|---|---|---|
| 0 uA | -0.14 uA | 0.510 V | 0.295 V | 0.215 V | 0.047 V | 0.292 V |
| 60 uA | -0.70 uA | 0.323 V | 0.208 V | 0.116 V | 0.087 V | 0.043 V |
| 66 uA | -0.89 uA | 0.311 V | 0.203 V | 0.109 V | 0.090 V | 0.027 V |

At 60 uA the error splits into -0.12 uA of pedestal and IIN leak (the bench's 10 MOhm on IIN and on
IREF), about -0.47 uA in the head and -0.10 uA in the PMOS mirror (whose device keeps only
27..43 mV over Vdsat). The head's part is the 5..11 mV between nd and no times XNO's gds: the two
cascodes carry the same density but sit at Vds 0.5..0.6 V (diode side, drain = IIN) and 0.1 V
(output side, drain = VGP); near its Vdsat the output cascode needs more Vgs, so no sits below nd,
and XNO (0.27 mS of gds near saturation) copies that. VGP - V(no) = 0.109 V against Vdsat + 50 mV
= 0.140 V: the line of R17 is missed by 31 mV.

Variants tried (ss_cold, X = 0.75 V, 60 uA; settle at ff_hot, slice 0, 0 -> 4 uA):

| variant | error 60 uA | VGP - V(no) - Vdsat at 66 uA | settle 0 -> 4 uA, ff_hot |
|---|---|---|---|
| first cut | -0.69 uA | 3 mV | 4.79 (2.75) ns |
| VCH 100 mV lower (8 diodes) | -1.58 uA | 108 mV | not run |
| PMOS diode and branches W = 24 (cascodes 48) | -0.47 uA | 52 mV | not run |
| the same with head units W = 8, VCH -45 mV | -0.50 uA | 90 mV | 5.95 (3.39) ns |
| head units W = 12, VCH -65 mV | -0.66 uA | 68 mV | 5.31 (3.05) ns |
| head units 10, head cascodes 32, VCH -45 mV, PMOS cascodes 48 | -0.51 uA | 57 mV | 4.95 (3.37) ns |
| head units 8, head cascodes 32, VCH -45 mV, PMOS cascodes 48 | -0.56 uA | 57 mV | 4.79 (3.27) ns |
| no boost (IB = 0), PMOS 24, head 8 | -0.37 uA | 90 mV | not run (the boost exists for speed) |

Lowering VCH alone puts XNO in triode, where the same nd - no costs more. Every variant that meets
the headroom line loads IIN or VGP more. The candidate (head units W = 10, head cascodes W = 32,
VCH from 6 diodes, PMOS and branch cascodes W = 48; DC: -0.51 uA at 60 uA, -0.61 uA at 66 uA,
57 mV over Vdsat at 66 uA; tt -0.21 uA, ff_hot -0.02 uA at 60 uA) was run in the delay bench
(`signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=-10`, schematic, same tf_cmp
as the baseline): slice 0 up 11.74 -> 12.55 ns, down 8.26 -> 8.95 ns, far up 11.66 -> 12.30 ns,
far down 9.87 -> 10.54 ns; t_dec_ns 11.74 -> 12.55 ns (that run also carried the Iu change). It
slows the splitter, which R17 forbids, so it was withdrawn.

Still to try: a boost that falls at high IIN (XNO's current, hence its Vdsat and gds, would fall at
the top while the low thresholds keep their gm), or matching the two cascodes' drain voltages.

## Fix (second round): a second diode-side cascode, so that both head cascodes see the same Vds

Scratch DC grid first (deck `split`, nominal devices, ss_cold, X = 0.75 V): lowering VCH alone
(5 -> 9 diodes) buys headroom (19 -> 106 mV over Vdsat at 66 uA) but the branch error grows
(-0.89 -> -1.93 uA at 66 uA), with head cascodes of 16, 24 or 32 um and head units of 6 or 8 um
alike: the error is the nd - no gap, not the cascode's saturation. So the gap was removed instead:
XNDC2 (the same 2 x 16/0.5 unit, the same IIN + 8 uA) now sits between IIN and the diode cascode's
drain nA, gate VCH2 (7 units of 8/7 uA into 4 diodes W/L = 1/20, ~1.18 V, MIM 15 x 15 um), so nA is
~0.38 V at ss_cold (0.46 V ff_hot) at the top of the range, near VGP, and both cascodes need the
same Vgs: nd - no is 1..5 mV over corners (9 mV before). VCH then comes from 7 diodes instead of 5.
With an ideal VCH2 of 1.00 / 1.05 / 1.10 / 1.15 V the ss_cold error at 60 uA was +1.64 / +0.31 /
-0.17 / -0.34 uA; VCH2 is referred to VSSA while VGP is referred to VDDA, so the diode count was
chosen to centre ss_cold against ff_hot (3 diodes at 1.5 uA: -0.38 / +0.54 uA; 2 at 2.3 uA: -0.50
/ +0.40 uA; 4 at 2 uA: -0.42 / +0.50 uA).

Committed cells, deck `split`, nominal devices (branch 14 error; headroom = VGP - V(no) - Vdsat of
XNOC; nd - no):

| corner | X | 0 uA | 60 uA | 66 uA | headroom at 66 uA | nd - no at 66 uA |
|---|---|---|---|---|---|---|
| ss_cold (1.62 V, -10 C) | 0.75 V | -0.115 | -0.416 | -0.551 | 70 mV | +1 mV |
| ss_cold | 1.05 V | -0.118 | -0.525 | -0.702 | 70 mV | +1 mV |
| tt | 0.75 V | -0.077 | +0.174 | +0.229 | 300 mV | -2 mV |
| tt | 1.05 V | -0.080 | +0.131 | +0.178 | 300 mV | -2 mV |
| ff_hot (1.98 V, 100 C) | 0.75 V | -0.055 | +0.502 | +0.636 | 558 mV | -4 mV |
| ff_hot | 1.05 V | -0.058 | +0.464 | +0.591 | 558 mV | -4 mV |

Within 0.6 uA (0.15 LSB) at 60 uA at every corner and both X; at 66 uA ss_cold X = 1.05 V reads
-0.70 uA and ff_hot X = 0.75 V +0.64 uA (the top slice's own threshold is 58 uA). The scratch DC
decks use the kit's fet corner with typical resistors and capacitors.

Headroom with mismatch (same deck, ss_cold, X = 0.75 V, IIN = 66 uA, MC_MM_SWITCH = 1, seeds 1..30):
VGP - V(no) - Vdsat = 70.5 mV mean, sigma 4.3 mV, smallest 62.8 mV; mean - 3 sigma = 57.6 mV >= the
50 mV line.

Speed, like with like (`signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=-10`,
schematic, the same tf_cmp as the first round's baseline run; before = the committed R16 cells):

| figure | before | after |
|---|---|---|
| t_dec_ns | 11.745 | 11.220 |
| slice 0 up / down | 11.745 / 8.320 | 11.220 / 7.857 |
| slice 0 far up / far down | 11.513 / 10.228 | 11.101 / 9.142 |
| slice 7 up / down, far up / far down | 10.753 / 7.371, 10.918 / 8.961 | 10.539 / 7.234, 10.226 / 8.845 |
| slice 14 up / down | 11.039 / 7.638 | 11.038 / 7.484 |
| slice 14 far up / far down | 10.901 / 7.868 | 10.607 / 7.795 |
| th_dev_lsb | 0.035 | 0.065 |

No step is slower; node IIN and VGP carry the same devices (XNDC2's drain replaces XNDC's on IIN).
Why slice 0 got faster was not isolated (the lower VCH puts the head's NMOS devices at lower Vds).

Not run: the delay bench at other corners and temperatures, the stability bench (no new loop: VCH2
is a diode bias), the startup bench (VCH2 is one more diode bias from VBP/VCP), the trim bench
with these cells (tf_trim-reach.md), power (+8 uA for VCH2, estimate).
