# Mirrors of tatflash: bias, splitter head, PMOS branch, reference unit

Cells: `cells/tf_bias.spice`, `cells/tf_split.spice`, `cells/tf_branch.spice`,
`cells/tf_refunit.spice`. Device tables: `python3 tools/gmid.py build/tables` (gm/ID, ID/W, gds/ID,
Cgg/W and ft at |Vds| = 0.5 V for every geometry the cells use, at tt, ss_cold, ff_hot; and
sigma(ID)/ID of 30 separate instances at tt with mismatch on). All figures below are schematic
simulations (ngspice, sky130A continuous models); none are from a drawn layout.

## Device data used (tools/gmid.py, tt, mismatch seed 3, 30 draws)

| device | current | gm/ID (1/V) | sigma(ID)/ID | sigma(Vt) |
|---|---|---|---|---|
| nfet 1/2 (reference unit, VBN diode unit) | 2 uA | 10.0 | 2.35 % | 2.35 mV |
| pfet 1/2 (pedestal, trim, VBP unit; at 8/7 uA since the trim-reach change, not retabled) | 1 uA | 7.7 | 2.51 % | 3.26 mV |
| nfet 4/16 (IREF input diode and its copy until the regulated input; now 16/8, area 128 um2, not tabled) | 2 uA | 7.5 | 0.25 % | 0.34 mV |
| pfet 16/0.5 (branch, PMOS diode unit) | 10 / 38 / 66 uA | 14.5 / 9.7 / 7.6 | 2.34 / 1.56 / 1.23 % | 1.61 mV |
| nfet 6/0.5 (head NMOS unit) | 19 / 33 uA | 14.8 / 12.2 | 2.52 / 2.08 % | 1.71 mV |

The kit's pfet_01v8 has |Vt| ~1.0 V at tt (1.1 V at ss_cold): a PMOS diode at 68 uA needs
Vsg ~1.22 V (tt) to 1.30 V (ss_cold, 1.62 V). This sets most of the choices below.

## Choices

- **Head ratio N = 4.** VGP's time constant (15 + N)·Cb/(N·gm_b) falls with N, but the input node
  IIN carries the bench's 200 fF plus (2 + 2N) NMOS unit gates and is the slower pole. Runs at tt
  (settling to 0.2 uA, before the bias decoupling of doc/notes/tf_bias-cascode-bias-kick.md,
  worst of the six steps): N = 2: 14.1 ns, N = 4: 12.3 ns, N = 8: 15.9 ns; N = 4 with 3 um NMOS
  units: 11.6 ns (but less headroom). Head current 40 + 4·38 = 192 uA at IIN = 30 uA (+4 uA VCH).
- **Branch: pfet 16/0.5 under a pfet 32/0.5 cascode** (gate VCP). Area 8 um2; sigma(ID)/ID 1.23 %
  at 66 uA, i.e. 0.81 uA = 0.20 LSB for the branch against its own mirror device (0.23 LSB with
  the 4-unit diode's share). W = 16 keeps VGP >= 0.32 V at ss_cold, which the head's NMOS output
  and its cascode need; W = 12 gave VGP = 0.29 V and a -2 uA error at 60 uA.
- **Time constants at the lowest threshold (IIN = 2 uA, 10 uA in the diode), estimates from the
  tables:** VGP: Cb ~37 fF gate + junctions, (15 + 4) loads ~0.75 pF, gm of the PMOS diode
  4 × 14.5/V × 10 uA = 0.58 mS: ~1.3 ns. IIN: 200 fF + 10 NMOS gates (~150 fF) + junctions
  ~0.38 pF against gm ~0.19 mS: ~2.0 ns. Two poles of 1.3 and 2.0 ns need ~7 ns to come within
  0.2 uA of a 4 uA step: the 5 ns budget was NOT met at the low end; the boost current IB below
  speeds up the input node (results below).
- **Matched drains.** Every mirror device sits under a cascode of equal density to its partner's:
  reference units and the VBN diode (gate VCN); head NMOS diode and output (local VCH, ~0.23 V on
  the drains so that the output cascode fits under VGP at ss_cold); PMOS diode and branches, and
  pedestal, trim and VBP units (gate VCP). VCN ~1.1 V, VCP 0.01 (ss_cold) / 0.23 (tt) / 0.49 V (ff_hot)
  since the level-shifted VCP generator (was 0.08 / 0.19 / 0.46 V with the VCP sinks in triode at
  ss_cold; tf_bias alone, DC, doc/notes/tf_bias-power-up-dead-state.md).
- **VBN diode:** 64 separate reference units in parallel at 2 uA under 64 unit cascodes, fed by
  128 uA (a 16x copy of IREF through the VBP diode: 112 units of 8/7 uA). A stacked 64-unit diode fed by IREF directly
  read +9 % (doc/notes/tf_bias-vbn-composite-diode.md).
- **PMOS unit = IREF/7 = 8/7 uA** (doc/notes/tf_trim-reach.md): the VBP diode is 28 units at
  4 x IREF (a 4:1 copy of the input devices; 7 units at 1 x IREF before doc/notes/tf_bias-vbp-28-units.md), so the
  trim step is 8/7 uA and the trim sink two ladder units; pedestal 7 units, boost 21 + 84, VBN feed
  112, VBC feed 7 units into two W=1 L=1 diodes, VCH feed 4 units into 5 diodes (so the figures
  below that name 1 uA units, 8 or 24 or 96 or 128 of them, are from the cells before this change).
- **Bias current** (before the 28-unit VBP diode; it adds 24 uA in XPB and 6 x 1.3..1.9 uA in
  XRP2, not summed here): 128 (VBN diode) + 8 (VBP diode) + 16 (VCN, 14 units) + 8 (VCP generator, 4
  ladder units) + 24 (VCP follower, 12 ladder units) + 8 (VBC) = 192 uA, plus 6 x 1.3..1.9 uA for the
  IREF input's regulator (its bias branch, the copy branch and XRP's two doubled copies) and the
  start-up's 2.7..4.4 uA (kit poly resistor into the sensing stack): tf_bias alone draws 202 uA at tt
  (DC, IREF's 8 uA excluded; scratch dc run of the cell, doc/notes/tf_bias-power-up-dead-state.md),
  was ~154 uA before the start-up change: over the architecture's 150 uA bias line, for the
  start-up's settling (VCN and VCP need ~30 ns time constants, not ~0.5 us).
- **IREF input: a regulated (flipped voltage follower) input.** The bench's 10 MOhm on IREF took
  ~1 % of IREF while the pin sat at a Vgs (~0.8 V). A wide input device does not reach low
  enough with this kit's nfet (W/L = 200/1 needs 0.50 V at tt, 0.55 V at ss_cold for 8 uA), so
  the pin is the drain of the input devices (4 x nfet 16/8), and a common-gate nfet XRFB
  (0.55/0.5) from VBI to the pin holds it at 0.25 V (ss_cold), 0.30 V (tt), 0.39 V (ff_hot): the
  leak is 25..39 nA. XRFB's bias (1.3..1.9 uA) comes from a kit poly resistor (0.35/500 um,
  ~0.47 MOhm) from VDDA into a stacked diode (XRD on XRS) that sets its gate VRG; a PMOS copy takes
  the same current back from the VBP diode's node, so only IREF reaches the chain. This bias is not
  from IREF and not from the chain: no self-biased loop, no start-up circuit. The copy side's
  cascodes (gate VRG, at XRFB's current density) hold the copy's drains within 0..30 mV of the pin.
  Loop node for a stability bench: VBI, the first node of XRFB in tf_bias. Since the start-up
  change (doc/notes/tf_bias-power-up-dead-state.md): XRFB and the bias copy into VBI (XRP1) two
  units (2 IB into VBI). Since the 28-unit VBP diode (doc/notes/tf_bias-vbp-28-units.md): input
  units 4 x 9/6 and a 4:1 copy of 16 x 9/6 (VBI ~9 pF), XRP2 8 units (it takes the copy's 4 x 2 IB
  back out of pbd); the pin's voltage is unchanged.
- **VCP generator: a level-shifted diode.** XVCP (8 x W/L = 1/11.5, gate VCP) has its drain on VCPD,
  where 4 cascoded ladder units sink 8 uA; a follower XVF (4/0.5) drives VCP from VCPD, biased by 12
  ladder units. XVCP carries the sinks' current by KCL although VCP sits ~0.01 V above VSSA at
  ss_cold, where a sink on VCP itself is in triode. Loop node VCPD (XVCP's first node), its MIM
  (~0.8 pF) the dominant pole.
- **Splitter boost current IB = 24 uA** (doc/notes/tf_split-settling-boost.md): 24 x 1 uA units
  into the NMOS diode's node nd and 96 x 1 uA into the output's node no, below the cascodes, so the
  NMOS mirror devices run at IIN + 32 uA (diode) while the cascodes, the PMOS diode and the
  branches carry N (IIN + 8 uA) and IIN + 8 uA. No loop. Head current at IIN = 30 uA: 8 + 24 + 96 +
  4 x 38 + 4 (VCH) = 284 uA, against the planned 40 + N x 38 = 192 uA.

## Shared-error budget (sigma, from the table above; top slice, 66 uA)

| term | sigma | LSB | budget |
|---|---|---|---|
| VBN diode, 64 units vs the 33 units of slice 14 | 0.29 % | 0.05 | 0.05 |
| IREF copy chain (cells before the 28-unit VBP diode): input devices 4 x nfet 16/8 vs their copy (~0.2 %, estimated from the 4/16 data), VBP diode 7 units vs 112 copies (0.98 %; 8 vs 128 gave 0.92 %); with 28 units and a 4:1 copy of 9/6 units, about half the VBP term by area (estimate, not simulated) | 1.0 % | 0.17 | not in the plan |
| head: NMOS diode (2 units) vs output (8 units) 1.65 %, PMOS diode (4 units) 0.62 % | 1.76 % | 0.29 | 0.10 |
| splitter boost: 24 units into nd vs 96 units into no (2.5 % a unit), referred to a branch | ~0.14 uA | 0.035 | in the head's 0.10 |
| IREF regulator: XRP1 vs XRP2 (2/8 um, ~1 % of 1.6 uA) | ~0.2 % | 0.03 | not in the plan |
| branch vs PMOS diode | 1.37 % | 0.23 | 0.12 |

The mismatch run is in the results below.

## Results (schematic, X held by ideal voltage sources; these decks are not yet project benches)

Runs: DC operating points of tf_bias + tf_split + 15 x (tf_branch + (5+2k) x tf_refunit), IREF
8 uA with 10 MOhm (0.5 pF in the transients), IIN = 0 / 30 / 60 uA. The X = 0.9 V rows, the
ss_cold X = 1.05 V row, the mismatch run and the ss_cold and ff_hot transients are from the final
cells; the other rows are from the cells before the last change in tf_bias (the small VCP sink
XNPS, doc/notes/tf_bias-power-up-dead-state.md), which moves none of these figures by more
than 0.01 uA in the rows run both ways.

Systematic error, worst over the 15 slices, X = 0.75 / 0.9 / 1.05 V:

| corner | branch - (IIN + 8 uA) | reference - (8 uA + T_k) | V(IREF) |
|---|---|---|---|
| tt | 0.16 / 0.17 / 0.21 uA | 0.28 / 0.27 / 0.26 uA | 0.30 V |
| ss_cold | 0.60 / 0.65 / 0.72 uA | 0.37 / 0.36 / 0.35 uA | 0.25 V |
| ff_hot | 0.03 / 0.01 / 0.01 uA | 0.28 / 0.26 / 0.25 uA | 0.39 V |

The reference error is now the leak of the bench's 10 MOhm at the pin's 0.25..0.39 V (it was
0.65 / 0.84 / 0.61 uA at the pin's ~0.8 V); with that resistor removed (tt, X = 0.9 V) it is
0.020 uA. Both errors are negative at ss_cold, so the threshold error (branch minus reference)
there is ~-0.35 uA at IIN = 60 uA. The branch error at ss_cold, IIN = 60 uA, X = 1.05 V (-0.71 uA,
0.18 LSB) is over the 0.15 LSB budget: VGP = 0.32 V leaves the head's output cascode little room.

Settling to within 0.2 uA, from the step midpoint (both slices read the same VGP); in brackets
the time to within 2 uA (slice 0's branch past its reference):

| corner | slice 0: 0 -> 4 / 4 -> 0 uA | slice 14: 56 -> 60 / 60 -> 56 uA | 60 -> 0 / 0 -> 60 uA |
|---|---|---|---|
| tt (cells before XNPS) | 4.11 / 4.69 ns | 2.23 / 2.17 ns | 6.63 (4.11) / 3.85 (2.45) ns |
| ss_cold | 3.93 / 4.47 ns | 2.67 / 2.39 ns | 6.69 (3.99) / 4.43 (2.71) ns |
| ff_hot | 4.59 / 5.23 ns | 2.39 / 2.35 ns | 7.37 (4.53) / 4.15 (2.65) ns |

Budget 5 ns: met at tt and ss_cold for the near steps, missed by ~0.2 ns at ff_hot (4 -> 0 uA),
and missed for the far step 60 -> 0 uA at every corner (~6.6..7.4 ns to 0.2 uA; ~4.1..4.5 ns to
within 2 uA). The slow pole is now VGP (doc/notes/tf_split-settling-boost.md).

Supply current of bias + head + 15 branches + ladder at IIN = 30 uA (DC operating point, not a
transient): 1.570 mA at tt (1.564 ss_cold, 1.573 ff_hot), was 1.440 mA: +120 uA of boost, +~6 uA for the IREF regulator. Bias block alone ~150 uA (147 ss_cold .. 152 ff_hot, power-up transient at 19 us),
at the 150 uA budget. Node IIN now sits at 0.66 .. 0.82 V over IIN = 0 .. 60 uA and the corners
(at IIN = 66 uA, ss_cold, X = 0.9 V, the branch error is -0.83 uA; cells before XNPS), higher than before by the boost's extra Vgs.

Stability of the IREF regulator (Tian's method, loop broken at XRFB's drain, node VBI; tf_bias
alone with the bench's 10 MOhm || 0.5 pF on IREF): loop gain 72 / 71 / 68 dB at 1 kHz, unity gain
at 3.8 / 3.4 / 3.6 MHz, phase margin 55 / 53 / 57 deg at tt / ss_cold / ff_hot (cells before XNPS).
Since the start-up change, stability bench (`signoff sim signoff/tatflash.toml stability --corner C`,
schematic, nominal devices, whole tf_core): IREF regulator 60.2 / 58.0 / 62.4 deg at 5.4 / 4.9 /
5.2 MHz (IIN = 0; 60 uA within 0.03 deg), VCP generator (vcp_iin0) 72.1 / 87.9 / 70.3 deg at 4.0 /
0.68 / 4.2 MHz, loop gain 46.6 / 34.5 / 33.6 dB, at tt / ss_cold / ff_hot. ss_cold is the committed
cell (25ab405); tt and ff_hot are from the cell one step before (clamp XDCL at W = 2 instead of 8,
a device that is off at the operating point), not rerun.

One mismatch run (header_tt_mm3, X = 0.9 V, IIN = 60 uA): branch errors -1.11 .. +4.46 uA (mean +1.24, sigma over the 15 branches 1.28 uA), reference errors -0.44 .. +0.64 uA (sigma 0.27 uA). The same run on the cells before XNPS (one device fewer, so every later device draws another sample) gave branch -1.70 .. +0.52 uA (mean -0.71, sigma 0.60 uA) and reference sigma 0.24 uA: one draw each, not a statistic. The mismatch budget is still
NOT met: the branch and head are sized for speed.

## tf_branch and tf_refunit: structure and sizes

As the two cells' comments stated them before they moved here (schematic figures).

**tf_branch** (`cells/tf_branch.spice`): one slice's cascoded PMOS branch; sources IIN + 8 uA into
D. Ports: VDDA VGP VCP D. Ratio 1/N (N = 4) of the PMOS diode in tf_split, which is four separate
instances of these same two devices.
- Mirror device XM: W/L = 16/0.5; 10..74 uA; at 66 uA Vsg ~1.22 V (tt), gm/ID ~6.5/V; area 8 um2
  gives sigma(Vsg) ~1.7 mV. Wide enough that VGP stays >= ~0.33 V at ss_cold, 1.62 V (room for the
  head's NMOS output under its cascode); small enough that its gate (~45 fF) x (15 + N) on VGP
  settles in time.
- Cascode XC, gate VCP: wide (W/L = 32/0.5, near weak inversion at 74 uA) so that its Vsg stays
  small and the mirror device keeps Vsd >= ~0.15 V under the shared VCP at 1.62 V.

**tf_refunit** (`cells/tf_refunit.spice`): reference units of the ladder, cascoded 2 uA units, n of
them in parallel. Ports: VSSA VBN VCN D; parameter n (units, default 1). Sinks n x 2 uA from D. The
n units add at all four terminals, so each side is one kit instance with m = mult = n at the unit's
own W and L: the kit scales its one mismatch draw by 1/sqrt(l*w*mult), as n separate units would
average (doc/notes/unit-collapse.md).
- Mirror device XM: W/L = 1/2 at 2 uA a unit (Vgs ~0.75 V, gm/ID ~10/V, Vdsat ~0.1 V); area 2 um2
  a unit gives sigma(Vgs) ~2.5 mV, averaged over the slice's 5+2k units.
- Cascode XC: same density as the cascodes of the VBN diode in tf_bias, so m sits at the diode's
  drain voltage (~0.34 V at tt); lifts the output resistance so X can move 0.75..1.05 V.
