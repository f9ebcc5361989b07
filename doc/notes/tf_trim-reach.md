# tf_trim: reach 0.797 LSB against the 0.8 LSB row (review R16)

Symptom: trim.span_lsb = 0.797 LSB at tt, sample 8 (the last whole run, as the review gives it;
not rerun here on the old cells). The reach about the untrimmed threshold is 3.5 Iu / G_k (G_k:
the branch's gain from IIN), so a branch gain ~8 % high, about 3 sigma of its 2..3 % spread and
met in 150 draws a corner, takes a 0.864 LSB nominal reach under 0.8.

## Cause of the nominal deficit (0.864 LSB read as Iu = 0.987 uA)

Runs: scratch deck `trimdc` (tf_bias + one tf_trim, X held at 0.75 / 0.9 / 1.05 V by an ideal
source, the bench's IREF 8 uA with 10 MOhm, nominal devices, DC operating points per code), and
benches/trim.py run by hand in a scratch folder at tt with nominal devices (signoff's tt header
with MC_MM_SWITCH=0). Old cells:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC step, X = 0.75..1.05 V (uA) | 0.9956 | 0.9930..0.9940 | 0.9954 |
| midpoint of codes 3 and 4, net into X (uA) | -0.076 | -0.099 | -0.013 |
| V(IREF), so the 10 MOhm leak | 0.302 V, 30 nA | 0.261 V, 26 nA | 0.365 V, 37 nA |

Trim bench, tt, nominal devices, old cells: span_lsb = 0.8633; the 30 reaches (up and down, 15
slices) read 3.453..3.545 uA, their mean 3.497 uA (0.874 LSB); the 15 steps (T(0) - T(7))/7 average
0.9991 uA.

So the 0.9 % is three things, of which one is a circuit error:
1. The bench's 10 MOhm on IREF takes 26..37 nA at the regulated pin: every PMOS unit on VBP is
   0.35..0.45 % low (0.9956 uA at tt). It scales the ladder the same way; it is the reference's
   specified source resistance and stays.
2. The span figure is the smallest of 30 reaches, each the difference of two thresholds that the
   finder reads to one sweep step (0.08 uA): the comparator output goes rail to rail inside one
   step, so the interpolation adds nothing and each threshold is off by up to +-0.04 uA. The
   smallest of 30 then reads up to 0.08 uA = 0.02 LSB low (0.8633 against a mean of 0.874).
   That is the bench's resolution (a find for the bench owner), not the circuit.
3. The fixed sink was 2 uA + a 1.5 uA device of odd length (W=1 L=2.7) tuned against a stand-in
   bias; with the real tf_bias it gave 3.56 uA against 3.5 Iu = 3.485 uA, so zero trim current sat
   0.076 uA (tt) to 0.099 uA (ss_cold) away from the midpoint of codes 3 and 4. That does not move
   the span (the bench measures about the midpoint), but it is the DAC error that the definition
   of "untrimmed" forbids.

## Fix

Iu raised to 8/7 uA by unit count: the VBP diode in tf_bias is 7 units instead of 8, all fed by
IREF = 8 uA, so every W=1 L=2 PMOS unit on VBP carries IREF/7. Every current made of these units
stays a whole count: pedestal 7 units (8 uA), boost 21 and 84 (24 and 96 uA), VBN feed 112
(128 uA: the ladder and every NMOS unit unchanged), VBC 7 units into two W=1 L=1 diodes (4 uA each,
the same VBC), VCH 4 units into 5 diodes (VCH within ~20 mV of before), VCN one unit (1.14 uA).
The sink is 3.5 Iu = 4 uA = two ladder units, exact by count because the VBN unit is 112/64 = 1.75
PMOS units; the odd-length device is gone. The DAC is still offset-binary, 4/2/1 units, a higher code
lowering the threshold. The step keeps its temperature and supply behaviour: it is the same unit at
the same density ratio to IREF as before, 14 % larger.

8/7 and not 1.1: 1.1 uA has no whole-count sink (3.85 uA) or pedestal (7.27 units) on the same
unit, and a separate trim bias would need a new tf_bias port and a tf_core change.

After (same scratch deck, new cells):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC step, X = 0.75..1.05 V (uA) | 1.1377..1.1378 | 1.1336..1.1354 | 1.1376 |
| midpoint of codes 3 and 4 (uA) | -0.0003..-0.0022 | -0.003..-0.011 | -0.0006..-0.0023 |
| DUMP over codes 0..7, X = 0.9 V | 0.66..0.95 V | 0.59..0.97 V | 0.72..0.93 V |

The code 3 -> 4 step (the MSB switching) at ss_cold, X = 1.05 V is 1.123 uA, 1.1 % under the others
(it was 0.987 against 0.994): the 4-unit bit's cascode and minimum switch are squeezed at 1.62 V.

Nominal reach 3.5 x 8/7 x 0.9956 / 4 = 0.996 LSB at G = 1; with G 8 % high 0.92 LSB, and with the
finder's 0.02 LSB, >= 0.90 LSB.


Costs: the DAC's sources draw 7 Iu = 8 uA a slice from VDDA (120 uA for 15, against the power
line's 15 x 7 uA written for Iu = 1 uA), and VBC's feed 4 uA more: +19 uA, about +0.035 mW at
1.8 V (estimate from DC operating points; the power bench was not run). The trim residual after
calibration is up to one step, 0.286 LSB instead of 0.25; the code-4 threshold sits 0.57 uA below
the untrimmed one instead of 0.5 uA.

## Results

| run | span_lsb | inl_lsb | dnl_lsb | inl_raw_lsb |
|---|---|---|---|---|
| tt, nominal devices, old cells | 0.8633 | 0.167 | 0.019 | 0.047 |
| tt, seed 8, new cells | 0.9614 | 0.302 | 0.272 | 0.471 |
| tt, seed 8, new cells with the withdrawn splitter candidate (tf_split-head-headroom.md) | 0.9708 | 0.318 | 0.209 | 0.487 |
| ss_cold (1.62 V, -10 C), seed 8, new cells | 0.9654 | 0.284 | 0.299 | 0.498 |
| ff_hot (1.98 V, 100 C), seed 8, new cells | 0.9713 | 0.260 | 0.238 | 0.432 |

All are benches/trim.py run by hand in a scratch folder with $SIGNOFF_HEADER a copy of the header
that `signoff sim ... trim --corner tt --samples 8` wrote for its sample 8 (seed 8, mismatch on),
schematic, 27 C (ss_cold and ff_hot: scratch copies of signoff's ss_cold header with seed 8, and
for ff_hot the ff fet, low resistor and capacitor corner, 100 C, 1.98 V). The devices changed, so seed 8 is not the draw of the 0.797 run; the old cells
were not rerun at seed 8. The scratch DC decks used the kit's fet corner with typical resistors and
capacitors (signoff's ss_cold and ff_hot headers use the high and low ones).

Delay check, like with like (`signoff sim signoff/tatflash.toml delay --corner ss_cold --at
temp=-10`, schematic, the same tf_cmp): t_dec_ns 11.736 before, 11.745 after; slice 0 up 11.74 ->
11.75 ns, down 8.26 -> 8.32 ns, far up 11.66 -> 11.51 ns, far down 9.87 -> 10.23 ns; th_dev_lsb
0.075 -> 0.035. Slice 0's own threshold at code 4 moved from 1.64 to 1.48 uA (the larger step, and
the midpoint now at zero trim current), so its far-down step ends 0.16 uA lower; the splitter alone
(scratch settle deck, ss_cold, 60 uA -> -0.36 or -0.52 uA) is as fast as before (6.79 / 6.85 ns to
0.2 uA, against 6.87 / 6.93 ns), so the +0.36 ns is not the splitter's; its cause was not found.

Not run: the other 9 samples at each corner (so ">= 0.84 LSB in every sample" is not yet shown),
the trim bench through signoff itself, the new cells at nominal devices, the tempco rows
(tempco.inl_cold_lsb / inl_hot_lsb), the DAC's settling with the new unit (it switches 14 % more
current through the same switches; the old run settled in 0.3..1.4 ns against 25 ns).

## Second round: samples over corners (R16 cells, before the R17 splitter change)

benches/trim.py run by hand (one ngspice session a run, one run at a time) in a scratch folder,
$SIGNOFF_NETLIST the cells of commit a010e27 (R16 fix, splitter before the R17 fix), $SIGNOFF_HEADER
a scratch copy of signoff's header for that corner with `.option seed=N` for sample N (mismatch
on), schematic; tt 1.8 V 27 C, ss_cold 1.62 V -10 C, ff_hot 1.98 V 100 C:

| run | span_lsb | inl_lsb | dnl_lsb | inl_raw_lsb | dnl_raw_lsb |
|---|---|---|---|---|---|
| tt, seed 1 | 0.9241 | 0.293 | 0.235 | 0.482 | 0.684 |
| tt, seed 2 | 0.9579 | 0.291 | 0.287 | 0.898 | 0.513 |
| tt, seed 8 (first round) | 0.9614 | 0.302 | 0.272 | 0.471 | 0.663 |
| ss_cold, seed 1 | 0.9339 | 0.279 | 0.211 | 0.455 | 0.656 |
| ss_cold, seed 8 (first round) | 0.9654 | 0.284 | 0.299 | 0.498 | not recorded |
| ff_hot, seed 1 | 0.9242 | 0.285 | 0.227 | 0.444 | 0.643 |
| ff_hot, seed 8 (first round) | 0.9713 | 0.260 | 0.238 | 0.432 | not recorded |

Every span is >= 0.92 LSB (the aim is 0.84 in every sample, the row 0.8). tt seed 2 has an
untrimmed INL of 0.898 LSB, beyond the +-0.875 LSB reach about T_u, yet its span and trimmed INL
(0.291) are fine: INL is against the ideal line, while the reach is about each slice's own T_u,
and the calibration lands inside the reach. Run times 117..279 s a run.

Not run: seeds 3..7, 9, 10 at every corner and seed 2 at ss_cold and ff_hot (so "every sample at
every corner" is shown for 2 or 3 of 10 samples a corner only); no sample with the R17 splitter
(tf_split-head-headroom.md: it moves the branch error at 60 uA by +0.28 uA at ss_cold and +0.5 uA at
ff_hot, a gain change under 1 % shared by all slices, so the span should move by under 0.01 LSB:
an estimate, not a run); the power bench (`signoff sim signoff/tatflash.toml power --corner tt`),
so power.total_mw with the 15 x 8 uA trim sources and the +8 uA of VCH2 is not measured.
