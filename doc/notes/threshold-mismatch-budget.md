# Threshold mismatch against the budget (review R9): which devices, and the fix

Symptom: the last whole sign-off (schematic, trim bench, tt / ss_cold / ff_hot x 10 samples) had 3
of 30 runs with no value, e.g. tt sample 8: "slice 14: no upward crossing of 0.9 V in -6 .. 66 uA".
Slice 14's untrimmed threshold lay more than the trim's reach (3.5 x 8/7 uA = 1 LSB) above its
ideal 58 uA, so its code-0 threshold fell past the sweep's 66 uA. The untrimmed thresholds'
sigma grew from 0.9 uA at slice 0 to 2.5 uA at slice 14 (0.63 LSB, that sign-off's tt run, 9 samples),
against a total budget of 0.20 LSB (doc/design-mirrors.md, architecture "Budgets").

## Runs used

- Deck `dec` (scratch, not in the project): tf_bias + tf_split + 15 x (tf_branch + tf_refunit
  n = 5 + 2k) from cells/, each node X held at 0.9 V by a source (0.75 / 1.05 V where named), the
  bench's IREF 8 uA with 10 MOhm and 10 MOhm on IIN; IIN swept -6..66 uA in 0.25 uA steps; the
  threshold of slice k is the IIN where I_branch - I_ref crosses zero (no trim DAC, no comparator:
  their share is budgeted at 0.05 LSB). Models: the kit's continuous fet corner with typical
  R and C, MC_MM_SWITCH = 1, `.option seed` = 1..40.
- Mismatch switched on per block: the kit divides each instance's mismatch draw by
  sqrt(l*w*mult) and uses `mult` for nothing else (the current is set by m), so the scratch copy
  multiplies `mult` by 1e8 on every device of the blocks that are switched off. The draws stay in
  the same order, so one seed is one draw whatever is switched off, and the groups add as squares
  (the sum of the squares below is within the 40-seed spread of the "all" row).
- Deck `tr` (scratch): the same circuit with the bench's 200 fF on IIN and tf_core's wire loads and
  bias decoupling, IIN steps with 1 ns edges; time from the step's midpoint until slice k's
  I_branch - I_ref crosses zero (the front end's share of the decision delay; no comparator).
- Project benches (schematic, untrimmed figures are th_raw_ua_K): `signoff sim
  signoff/tatflash.toml trim --corner C -j 2`, `delay --corner ss_cold --at temp=-10`.

## Contributions, cells of main 274d52f (deck `dec`, tt, 27 C, 1.8 V, 40 seeds, untrimmed)

Sigma of the threshold error in uA (1 LSB = 4 uA); slope: sigma of the straight-line fit's gain
per sample against IIN + 8 uA; residual: rms about that line.

| group (devices) | slice 0 | slice 7 | slice 14 | slope | residual |
|---|---|---|---|---|---|
| all | 0.855 | 1.648 | 2.054 | 1.96 % | 0.758 |
| head NMOS diode vs output (XND 2, XNO 8 units 6/0.5) | 0.806 | 1.143 | 1.250 | 0.79 % | 0.039 |
| branch mirror device (tf_branch XM, 16/0.5) | 0.320 | 0.688 | 0.975 | 1.23 % | 0.694 |
| VBP diode (tf_bias XPB, XPBC: 7 units) | 0.024 | 0.353 | 0.685 | 1.18 % | 0.001 |
| PMOS diode (XPD, XPDC: 4 branch units) | 0.134 | 0.338 | 0.454 | 0.55 % | 0.015 |
| reference units (tf_refunit, 5 + 2k) | 0.124 | 0.320 | 0.313 | 0.37 % | 0.245 |
| VBN diode (tf_bias XB, XBC: 64 units) | 0.039 | 0.149 | 0.257 | 0.39 % | 0.000 |
| IREF input and copy (XI, XIO, XIOC) | 0.008 | 0.120 | 0.234 | 0.40 % | 0.000 |
| VBN feed (XPF, XPFC: 112 units) | 0.032 | 0.120 | 0.207 | 0.31 % | 0.000 |
| splitter boost (XBD/XBDC 21, XBO/XBOC 84 units) | 0.208 | 0.206 | 0.196 | 0.02 % | 0.001 |
| rest of tf_bias (regulator XRP/XRP1/XRP2, VCN, VCP, VBC) | 0.005 | 0.074 | 0.144 | 0.25 % | 0.000 |
| head cascodes (XNDC, XNDC2, XNOC) | 0.012 | 0.043 | 0.125 | 0.20 % | 0.009 |
| pedestal (XPP, XPC) | 0.079 | 0.079 | 0.079 | 0 | 0 |
| branch cascode (tf_branch XC) | 0.002 | 0.006 | 0.017 | 0.02 % | 0.008 |
| head cascode bias (VCH, VCH2 diodes and feeds) | 0.001 | 0.003 | 0.012 | 0.02 % | 0.001 |

So the common gain error is the head's NMOS ratio (its error is an offset plus a gain, because the
ratio carries IIN + 8 uA + IB), the VBP diode, the PMOS diode and the reference scale; the per-slice
residual is the branch's own mirror device (0.69 uA rms) and the reference units (0.25 uA).
The first estimate in review R9 holds in kind; the head read 1.4 % of its 90 uA at slice 14, and the VBP
chain 1.0 % (not 0.95 % on top of a separate 112-unit term: the feed is its own 0.3 %).

## Fix, by design (cells/tf_split.spice; cells/tf_bias.spice XIO, XIOC, XPB, XPBC, XRP2)

Head NMOS. The IIN node's pole and the head's mismatch trade through the same gm: sigma(I) =
sigma(Vt) x gm and tau = C/gm, so at a given gate area more matching costs speed, unless the gm at
the top of the range (where the mismatch counts) falls while the gm at the bottom (where the
delay counts) stays. A denser unit at the same area does that: at the top XNO's Vds is pinned at
~0.15 V by the head's headroom (R17), so the denser device runs near triode there, where the
current's sensitivity to Vt is 1/(Vov - Vds/2) rather than 2/Vov; the cascodes keep nd = no, which
a triode mirror needs. Variants (deck `dec` head group alone, tt, 20 seeds; deck `tr`, ss_cold,
1.62 V, -10 C, front end only):

| head units (W/L, area) | sigma slice 14 | 60 -> 0 uA, slice 0 | 0 -> 60 uA, slice 14 | 0 -> 4 uA, slice 0 |
|---|---|---|---|---|
| 6/0.5, 3 um2 (before) | 1.25 uA | 3.28 ns | 2.14 ns | 2.23 ns |
| 3/0.5, 1.5 um2 | 1.11 | 3.53 | 2.84 | 2.23 |
| 6/0.75, 4.5 um2 | 0.82 | 4.13 | 3.21 | 2.52 |
| **4.5/0.75, 3.4 um2 (chosen)** | **0.72** | **4.23** | **3.60** | **2.50** |
| 6/0.85, 5.1 um2 | 0.68 | 4.56 | 3.78 | 2.65 |
| 8/1, 8 um2 | 0.61 | 5.34 | 4.45 | 2.92 |
| 6/1, 6 um2 | 0.53 | 5.31 | 4.78 | 2.84 |
| 12/1, 12 um2 | 0.68 | 5.77 | 4.42 | 3.14 |
| 6/0.5, 4 + 16 units (lower density) | 1.47 | 3.58 | 2.16 | 2.44 |
| 6/0.5, no boost (IB = 0) | 1.29 | 4.81 | 2.56 | 3.26 |
| 6/1 with IB = 48 uA / 72 uA | 0.50 / 0.47 | 5.05 / 5.25 | 5.24 / 5.88 | 2.64 / 2.61 |

Lower density (more units, or the boost removed) does not help: the devices go towards weak
inversion. 6/1 was the best match but costs ~2.6 ns more on the far steps at ss_cold and ~2.5 ns
at ff_hot (60 -> 0 uA, slice 0: 3.90 -> 6.42 ns), over the stretch line of 7 ns; 4.5/0.75 keeps
the gate area (so the IIN node's capacitance) of the old head. The nd - no gap now costs more,
so VCH2 was recentred (3 diodes, nA ~80 mV higher; nominal devices, deck `dec`, slice 14, X =
0.75 / 1.05 V):

| cells | ss_cold | tt | ff_hot |
|---|---|---|---|
| before | -0.00 / +0.12 uA | -0.44 / -0.38 | -0.74 / -0.68 |
| 4.5/0.75, VCH2 from 4 diodes | +0.13 / +0.25 | -0.63 / -0.57 | -1.08 / -1.03 |
| 4.5/0.75, 5 diodes | -0.15 / -0.02 | -0.92 / -0.86 | -1.39 / -1.34 |
| **4.5/0.75, 3 diodes (chosen)** | **+0.39 / +0.52** | **-0.35 / -0.28** | **-0.78 / -0.72** |

Headroom R17 with the chosen cells (deck `dec`, ss_cold, 1.62 V, -10 C, IIN = 66 uA, X = 0.75 V,
30 seeds, all mismatch on): VGP - V(no) - Vdsat(XNOC) = 71.3 mV mean, sigma 3.3 mV, smallest
65.4 mV, mean - 3 sigma 61.3 mV >= 50 mV.

Reference scale. tf_bias's IREF copy XIO is now 16 units (4x the 4 input units) with 16 cascodes,
into a VBP diode of 28 units (XPB, XPBC), so each unit still carries 8/7 uA and the trim step stays
8/7 uA by unit count; XRP2 is 4 units so that it takes back the 4 x IB that XIO carries.
tf_bias draws about 24 uA more from VDDA (XPB) and 4 x 1.3..1.9 uA in XRP2 (estimate).

## After the fix (deck `dec`, tt, 40 seeds, the same seeds)

| group | slice 0 | slice 7 | slice 14 | slope | residual |
|---|---|---|---|---|---|
| all | 0.666 | 1.281 | 1.491 | 1.45 % | 0.760 |
| head NMOS | 0.580 | 0.709 | 0.643 | 0.08 % | 0.034 |
| head cascodes | 0.011 | 0.068 | 0.213 | 0.36 % | 0.016 |
| VBP diode (28 units) | 0.012 | 0.177 | 0.345 | 0.59 % | 0.000 |
| IREF input and copy | 0.006 | 0.090 | 0.175 | 0.30 % | 0.000 |
| rest of tf_bias | 0.004 | 0.057 | 0.112 | 0.19 % | 0.000 |

The rest is unchanged. Slice 14: 2.05 -> 1.49 uA (0.37 LSB). What stays over the budget, and in
cells this work does not own: the branch's own device (0.98 uA = 0.24 LSB alone, budget 0.12 for
branch vs diode), the PMOS diode (0.45 uA, part of the head's 0.10 LSB), the reference units
(0.31 uA) and the VBN scale (VBN diode 0.26 + feed 0.21 uA, budget 0.05 LSB = 0.2 uA). With
every term of tf_split and the allowed tf_bias lines at zero, slice 14 would still read
sqrt(0.975^2 + 0.454^2 + 0.313^2 + 0.257^2 + 0.207^2) = 1.17 uA = 0.29 LSB: the budget of 0.20
LSB needs a larger branch (and so PMOS diode): 4x the area (for example 32/1, same density) halves
0.975 and 0.454 to ~0.49 and 0.23 uA, at ~4x the gate capacitance on VGP.

## Project benches (schematic, untrimmed where named)

Trim bench, `signoff sim signoff/tatflash.toml trim --corner C -j 2` (10 mismatch samples, the
same draws before and after: the change altered no instance count), untrimmed sigma from
th_raw_ua_K over the samples that finished, slope and residual of a straight line per sample:

| run | finished | sigma slice 0 / 7 / 14 | largest slice-14 error | gain sigma | residual |
|---|---|---|---|---|---|
| tt, cells of main 274d52f (rerun here) | 9 of 10 (sample 8: no crossing) | 0.82 / 1.18 / 2.55 uA | +3.58 uA | 3.00 % | 0.87 uA |
| tt, this change | 10 of 10 | 0.74 / 1.08 / 2.04 uA | +3.28 uA | 2.48 % | 0.85 uA |
| ss_cold, this change | 9 of 10 (sample 8: no upward crossing of 0.81 V) | 0.76 / 0.91 / 2.04 uA | +3.57 uA | 2.23 % | 0.89 uA |
| ff_hot, this change | 10 of 10 | 0.68 / 0.93 / 1.88 uA | +2.91 uA | 2.33 % | 0.83 uA |

Rows, this change: tt dnl_lsb 0.175..0.295, inl_lsb 0.243..0.309, span_lsb 0.946..0.991 (10
values); ff_hot 0.172..0.291, 0.212..0.293, 0.940..0.982 (10 values); ss_cold over the 9 that
finished 0.167..0.290, 0.229..0.309, 0.946..0.978, and the rows are "not measured" there because
sample 8 gave no value. The stretch dnl_untrimmed stays missed (0.44..0.96 LSB). Nominal devices
(`--samples 0`), ss_cold: slice 14 untrimmed at 58.26 uA (+0.26 uA), inl_raw_lsb 0.064.

The bench's sigma at slice 14 (10 draws) reads higher than the scratch deck's 40 (1.49 uA); the
scratch deck's own 10-seed groups read 1.08 / 1.89 / 1.53 / 1.50 uA, so part of it is the small
sample, and the comparator and trim DAC are not in the scratch deck.

What sample 8 is (ss_cold): the bench's own deck and cells of that sample, swept by hand in DC at
codes 3 and 4 of slice 14 (scratch `s8`), each group's mismatch switched off in turn as above:
untrimmed error +3.92 uA with all on (the code-0 threshold then lies at ~66 uA, the sweep's end);
off: branch devices +2.62 (so +1.30 from the branches), PMOS diode +2.90 (+1.02), VBP diode +3.16
(+0.76), head NMOS +3.70 (+0.22), reference units +4.04 (-0.12). The two largest parts are the
branch and the PMOS diode, which is four copies of it: cells/tf_branch.spice.

Other benches, this change: delay (`--corner ss_cold --at temp=-10`): t_dec_ns 5.45 -> 6.42 ns
(worst step far_up_14, 0 -> 60 uA; far_dn_0 5.12 -> 6.06 ns), q_max_uans 1.84 -> 2.30,
th_dev_lsb 0.075 -> 0.055; `--corner ff_hot --at temp=100`: 5.99 -> 7.59 ns (far_dn_0 5.62 ->
7.59, far_up_14 5.99 -> 7.50 ns; the "before" run from an export of 274d52f in a scratch folder),
which misses the 7 ns stretch row (decision_delay_7ns) there and meets the 10 ns row and the
8.5 ns aim; `--corner tt` (three temperatures): 5.87 / 6.22 / 7.77 ns at -10 / 27 / 100 C (the 100 C run
also over the 7 ns stretch; no "before" run at tt). Staircase at tt: codes_ok 32. Tempco (`--corner tt
--samples 5`): inl_cold_lsb 0.218..0.319, inl_hot_lsb 0.278..0.312 (drift 0.03..0.09 LSB). Stability
(`--corner ss_cold`): IREF regulator 70.4 deg at 1.57 MHz (IIN = 0 and 60 uA; the VBI node now
carries the 4x copy's gates), comparators 67.4 / 70.3 deg.

## Attempts

1. Head units 6/1, 8/1, 12/1 and 6/0.85 (more area): best match (0.53 uA) but +2.6 ns on the far
   steps at ss_cold, over the 7 ns stretch by estimate; not taken.
2. Lower density (4 + 16 units) and no boost: no gain (table above).
3. Head units 4.5/0.75 with VCH2 from 3 diodes, 4x IREF copy into 28 VBP units: taken. Trim:
   tt and ff_hot 10 of 10, ss_cold 9 of 10 (sample 8, +3.92 uA at slice 14, mostly branch and
   PMOS diode); the far steps are ~1.6 ns slower at ff_hot, 100 C (7.59 ns, over the 7 ns stretch).

Not run here: the trim bench at other temperatures; startup (tf_bias's VBI now carries 12 more
input-size gates, VBP 21 more units; the start-up rows are pending and tf_bias's start-up parts
are being changed in another branch); power (+~30 uA from VDDA estimated in tf_bias); crossings;
delay at ss_cold 27 and 100 C and at ff_hot -10 and 27 C.

What a larger branch would do (scratch only, cells/tf_branch.spice not changed): XM and the four
XPD units at W/L = 32/1 (4x the area, the same density), deck `dec`, tt, 40 seeds: slice 14's
sigma 1.49 -> 1.15 uA (branch 0.98 -> 0.52, PMOS diode 0.45 -> 0.24 uA, residual 0.76 -> 0.46 uA
rms); but deck `tr`, ss_cold: 60 -> 0 uA 4.2 -> 11.3 ns, 0 -> 60 uA 3.6 -> 8.0 ns, 0 -> 4 uA
2.5 -> 4.8 ns (VGP carries 4x the gate capacitance), and VGP at 66 uA falls 0.312 -> 0.291 V, so
the R17 headroom would go to ~51 mV nominal. The branch cannot simply grow: that is the VGP
trade of the architecture, and the 0.20 LSB total needs it re-planned (for example a larger N
with a faster head).

Next: a re-planned branch (above); a VCH (and VCH2) that tracks VGP, so that the head's
drains sit higher where VGP allows it (ff_hot: more gm at the top, faster far steps) and nd = no
over corners (VCH2 is referred to VSSA, VGP to VDDA), which would also shrink the systematic
spread that the denser head made larger (slice 14 +0.52 uA at ss_cold to -0.78 uA at ff_hot).

## What went into the converter: attempt 5's tf_bias part (attempts 3's head and 4 not kept)

Attempt 3 was split when it met the drawn block. On main with the drawn slices 12 to 14
extracted (tf_slice3), `signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=100`
gave 10.507 ns with the 4.5/0.75 head (over the 10 ns limit) against 9.553 ns without it
(2026-12-24; nominal devices, code 4; tf_slice3 extracted, the other blocks schematic). The head
change was therefore not taken: cells/tf_split.spice keeps its 6/0.5 units and VCH2 from 4 diodes.

4. The tf_bias part alone (a 4:1 copy of IREF into a 28-unit VBP diode, each unit still 8/7 uA,
   XRP2 at 8 units because tf_bias's regulator now gives 2 IB into VBI), on the new tf_bias with
   its start-up circuit. It costs no decision delay (VBP is a static node): the same delay run
   gave 9.534 ns, and `signoff sim signoff/tatflash.toml trim --corner ss_cold -j 3` found all 120
   thresholds in 10 of 10 samples (dnl_trimmed 0.168 to 0.295 LSB, inl_trimmed 0.248 to 0.297,
   trim_span 0.881 to 0.990; trimmed; untrimmed DNL up to 1.127 LSB). But it broke the start-up:
   `signoff sim signoff/tatflash.toml startup -j 3` (18 runs, 3 samples) read bias_err_pct 95 to
   97 % at ss_cold (the pedestal 0.26 uA 1.2 us after the 1 us ramp), 12.8 to 17.4 % at tt, -10 C
   (every current 7 to 12 % high: still settling) and up to 6.4 % at ff_hot; the 4x copy puts
   about 15 pF of input-device gates on VBI and 4x the gates on the VBP diode's node, which the
   start-up circuit was not sized for. Reverted; the start-up circuit would have to be sized again
   for it.

So the common gain error is as on the cells of 274d52f: slice 14's untrimmed sigma about 2 uA,
and one sample in 30 (ss_cold sample 8) beyond the trim reach. The head's 1.25 uA and the
branch's 0.98 uA at slice 14 remain the largest terms; the budget's 0.20 LSB total is not met,
and a re-planned branch and head (above) is the next step.

5. Attempt 4's tf_bias part again, with a start-up that holds (doc/notes/tf_bias-vbp-28-units.md):
   the 4:1 copy into the 28-unit VBP diode, input and copy units 9/6 instead of 12/8 (VBI ~9 pF
   instead of ~16 pF; the input copy's sigma ~0.32 % by area instead of ~0.24 %, not simulated
   alone), a 4-unit VBI pre-charge through a low-Vt switch. tf_slice3 extracted (C only), other
   blocks schematic, 2026-12-24: `signoff sim signoff/tatflash.toml trim -j 3` (30 runs, 10
   samples at tt, ss_cold, ff_hot; trimmed) found all 120 thresholds in every run, ss_cold sample
   8 included (dnl_trimmed 0.194 LSB there); dnl_trimmed 0.137 to 0.398 LSB in 28 runs, but 0.658
   (tt) and 0.690 LSB (ss_cold) in sample 10, over the 0.5 LSB limit; inl_trimmed 0.125 to 0.455
   LSB (met), trim_span 0.92 to 0.99 LSB (met), dnl_untrimmed 0.441 to 1.11 LSB (25 of 30 over
   the 0.5 LSB stretch). In sample 10 slices 6, 7, 8, 10 and 13 end at code 0 (raw thresholds
   3.1 to 5.5 uA below ideal at tt; slice 10 at 38.10 uA below slice 9 at 38.38 uA, slice 13 at
   48.52 uA against 54 uA): single slices' draws, which no common tf_bias error can give. The
   cell's changed instances move the kit's mismatch draws of the later instances: the same
   cell with XSSI as a plain nfet (W/L = 4/0.5; a check only, its start-up not run, not kept),
   `signoff sim signoff/tatflash.toml trim --corner ss_cold -j 3`, read dnl_trimmed 0.167 to
   0.269, inl_trimmed 0.249 to 0.306, trim_span 0.881 to 0.993 LSB in 10 of 10 samples, close to
   attempt 4's figures, so sample 10 is a different draw with the low-Vt switch, not a worse
   circuit. The kept cell keeps the low-Vt switch (its start-up is the one run); the row stays
   missed on this draw. startup_bias is met in all 18 runs (1.17 to 3.68 %); stability,
   power and delay as in the tf_bias note.

Kept: attempt 5 (cells/tf_bias.spice as merged into main after commit cd7ccb2). Still over the
budget: the head's NMOS ratio and the branches' own devices, which set the single-slice draws
that miss dnl_trimmed in one sample; a re-planned branch and head is the next step.

## After the comparator's resize for offset (2026-12-25)

With tf_cmp's input and second-stage units at W = 2, L = 0.3 (offset 0.11 to 0.16 uA sigma
against 0.40 to 0.42 before: doc/design-comparator.md), the bias copies at 3/3 and the drawn
block at its column pitch, the trim bench's 30 runs (`signoff sim signoff/tatflash.toml trim
--corner tt,ss_cold --samples 10` and `--corner ff_hot --samples 10`, schematic with tf_slice3
extracted, 2026-12-25) read dnl_trimmed 0.183 to 0.306 LSB, inl_trimmed 0.212 to 0.326 LSB and
trim_span 0.921 to 0.993 LSB: all three met in every run, sample 10 included (0.658 and 0.688
LSB before at tt and ss_cold). dnl_untrimmed still reads 0.41 to 1.04 LSB: the shared error of the
head, branch and bias chain is as large as before, and the trim now reaches it in every draw of
the thirty. Whether the comparator's smaller share or a redrawn sample (the devices' sizes changed,
so every draw may differ) brought sample 10 into reach was not separated. The budget's total is
still not met by design (design review R23, the next front end).
