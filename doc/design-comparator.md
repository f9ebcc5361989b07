# Comparator (tf_cmp) and trim DAC (tf_trim)

Status: tf_trim meets its requirements in the schematic runs listed below (bench of the first
cut, stand-in bias). tf_cmp is the third cut (cells/tf_cmp.spice): stage currents set by VBC,
a poly-resistor feedback and clamps of X with fixed replica gate biases, so that no second DC
state can form; since 2026-12-25 its input and second-stage units are W = 2, L = 0.3, its pfet
units W = 2, L = 1 and stage 1 runs at 20 uA, for an input offset of 0.11 to 0.16 uA sigma
(budget 0.2). The specified
class-AB stage (quasi-floating PMOS gate, NMOS triode feedback) was built four times and does not
hold at ss, 1.62 V, -10 C (doc/notes/tf_cmp-class-ab-attempts.md). What was run and what was not
is listed in the tf_cmp section. Why the second cut was replaced:
doc/notes/tf_cmp-second-state-and-cold-bias.md.

## tf_trim

Circuit:
- Sources: seven separate 1 uA units, each a pfet W=1 L=2 on VBP under its own pfet W=1 L=0.5
  cascode on VCP. They are grouped 4/2/1 into the nodes S2/S1/S0.
- Steering: each group has a pair of minimum pfet switches that steer it either into X or into
  DUMP. Local inverters drive the gates (TB = not T for the X switch, TD = T for the dump switch).
- Sink: a fixed 3.5 uA sink made of the ladder's 2 uA unit (nfet W=1 L=2 on VBN, cascode W=1
  L=0.5 on VCN) plus a 1.5 uA nfet W=1 L=2.7 under its own cascode.
- DUMP holder: a self-biased inverter (pfet and nfet W=1 L=2, gates and drains on DUMP).

Net current into X held at 0.75 / 0.9 / 1.05 V, codes 0..7, by DC operating points (deck
`trimdc_<corner>.sp`, test decks not kept in the project):

| corner | I(c=0) uA | I(c=7) uA | step, all 7 steps and 3 X voltages | midpoint of codes 3 and 4 | own current beyond the 7 uA |
|---|---|---|---|---|---|
| tt | -3.446 | +3.466 | 0.9873 .. 0.9875 uA | +0.010 uA | 0 .. 0.55 uA |
| ss_cold | -3.452 | +3.446 | 0.9768 .. 0.9864 uA | -0.001 .. -0.007 uA | 0 .. 0.05 uA |
| ff_hot | -3.399 | +3.526 | 0.9891 .. 0.9893 uA | +0.063 uA | 1.0 .. 2.7 uA |

Every step is within 1 uA +- 3% (worst 0.977 uA at ss_cold with X = 1.05 V). The steps come out
about 1.2% low at tt. DUMP sits between 0.59 and 0.95 V over codes and corners.

Settling (deck `trimset_<corner>.sp`): X is held at 0.9 V by an ideal source. The code changes
3 -> 4 and back, all three bits switching, with 200 ps edges through 100 ohm. Time to settle
within 25 nA of the final value, counted from the edge:

| corner | 3 -> 4 | 4 -> 3 | peak glitch |
|---|---|---|---|
| tt | 0.37 ns | 0.40 ns | -7.7 uA for well under 1 ns |
| ss_cold | 1.36 ns | 0.78 ns | -6.4 uA |
| ff_hot | 0.29 ns | 0.36 ns | -11.4 uA |

Settling is far inside one clock (25 ns). With the comparator holding X instead of an ideal
source, this has not been run.

## tf_cmp (third cut)

Structure (cells/tf_cmp.spice; ports VDDA VSSA X VBC V; V = 1 for a positive net current into X):
- Bias: an nfet W=3 L=3 on VBC (the 4 uA diodes of tf_bias, W=3 L=3 since 2026-12-25: the idle
  currents' match, doc/notes/bench-startup-comparator-idle-current.md) into a pfet diode W=2 L=1
  gives VPL. Every current in the cell is a count of 4 uA pfet units (W=2 L=1) on VPL or nfet
  units on VBC, so no stage current depends on VDDA - X_trip (at ss, 1.62 V, -10 C, Vtn + |Vtp|
  is about VDDA).
- Stage 1: nfet common source XMN1 (5 units W=2 L=0.3, gate X) under five 4 uA pfet units
  (20 uA). At zero net current X = A = V*, XMN1's Vgs at 4 uA a unit.
- Feedback XMFB: kit poly resistor res_high_po, w = 0.35, l = 54 (about 51 kohm at nominal
  sheet resistance, +-14 % at the res corners) from X to A. A moves about 0.1 V for 2 uA, and
  XMFB can source at most the 20 uA pull-up into X. No gate, so its strength holds at 1.62 V and
  at -10 C, and it has no saturation current: the second cut's dead zone (XMFB saturated at about
  2 uA) is gone.
- Clamps of X, gates at fixed replica biases: nfet follower XMCN (4 units W=1 L=0.15) from VDDA,
  gate VGN = Vgs of a 16-unit replica at 4 uA on top of 8 XMN1 units at 4 uA (NS, 1/8 of XMN1's
  density, below V*); pfet follower XMCP (4 units W=1 L=0.15) to VSSA, gate VGP =
  PT - Vsg of a 16-unit replica at 4 uA, where PT is one XMN1 unit at XMN1's density (V*) plus
  about 4 uA through a 26 kohm poly resistor. Each clamp carries 1 uA about 0.1 V from the trip,
  and 15 to 200 nA at it (below). No loop passes through a clamp; their currents are monotone in
  X, and XMFB's current falls as X rises, so X has one DC solution for each input current.
- Stage 2: XMN2 (2 XMN1 units, gate A) under two 4 uA pfet units: XMN1's density, so it switches
  at V*, A's value at zero current (systematic offset near 0 at every corner).
- Two plain inverters (the first at L = 0.5 against crowbar current at the trip point, the second
  W 0.84/0.42 L = 0.3) to V, which drives a dfrtp_1 D pin and 10 fF. X -> A -> S2 -> Q0 -> V.
- XMFB keeps its name and its first node X, so the stability bench breaks the loop there.

### Units resized for the offset (2026-12-25)

The input offset of a resistive-feedback comparator is dV/(R - 1/gm1), dV the mismatch between
stage 1's zero-current A and stage 2's switching point, whatever X's impedance. With units of
W = 1, L = 0.15 (about 20 mV of threshold mismatch each) it read 0.40 uA sigma at ss_cold and
0.42 at tt (budget 0.2 uA). The changes, each measured on tf_cmp alone (tools/cmp_char.py, below;
30 or 60 comparators, seed 1) and, for the delay, on the delay bench at ss_cold, 100 C, whose
worst step is slice 14's 0 -> T'+2 uA (schematic; and with slices 12 to 14 drawn by the present
layout script from each cell and extracted, C only):

| cell | offset sigma, uA: ss_cold / tt / ff_hot | steps alone at ss_cold, ns | delay bench ss_cold 100 C: schematic / extracted |
|---|---|---|---|
| before: units W=1 L=0.15, pfet W=1 L=0.5, stage 1 12 uA (60 at ss_cold, 30 at tt) | 0.402 / 0.423 / - | 2.22 / 2.12 / 3.86 / 4.02 | 6.43 / 9.54 ns |
| XMN1, XMN2 and their replicas (XMN1R, XMN1P) at W=2 L=0.3 (30) | 0.132 / 0.154 / 0.203 | 2.63 / 2.24 / 4.36 / 4.33 | 7.58 ns / - |
| and every pfet unit W=2 L=1 (same W/L: same Vsg; 30) | 0.112 / 0.128 / 0.165 | 2.77 / 2.30 / 4.48 / 4.43 | 7.62 ns / - |
| and feedback l = 80 instead of 54 (ff_hot alone, 30) | - / - / 0.153 | +58 -> -2: 5.39 | not kept |
| and 8 clamp units instead of 4 (ff_hot alone, 60) | - / - / 0.222 | +58 -> -2: 4.36 | not kept: the clamps' own mismatch |
| stage 1 at 16 uA (XMN1 and XMPL1 4 units; 60) | 0.111 / 0.127 / 0.163 | 2.67 / 2.16 / 4.49 / 4.09 | 6.98 / 10.13 ns |
| committed: stage 1 at 20 uA (5 units each; 60) | 0.106 / 0.121 / 0.156 (seed 2: 0.144) | 2.61 / 2.09 / 4.55 / 3.96 | 6.74 / 9.83 ns |
| stage 1 at 24 uA (6 units) | - | - | 6.71 / 9.74 ns: not kept, little gained for 4 uA more |

Steps alone: net current into X -2 -> +2, +2 -> -2, +58 -> -2, -58 -> +2 uA, from the step's
midpoint to V at VDDA/2. The larger XMN2 gate (four times the area) loads A; a larger stage-1
current slews A faster and buys most of it back. The extracted figures come from the present
layout script (`make layout`), which draws the block from cells/tf_cmp.spice at its old spacing;
the block is being redrawn at a column pitch (R25), so they show the direction, not the drawn
block's final figure: with this script the drawn slice 14 reads 9.83 ns against 9.54 before.
Drawn at the column pitch (26.1 um with this cell) the block reads 7.79 ns there
(doc/notes/layout-column-pitch.md, last section).
The cell now carries 44 uA of units against the power budget's 40 uA a comparator.

Runs (2026-12-25, schematic, nominal devices unless a seed is given):
- Offset: `python3 tools/cmp_char.py offset CORNER --n 60 --seed 1` (`make cmp-offset`; 60
  comparators alone, each its own draw, MC_MM_SWITCH = 1 and `.option seed` as the sign-off's
  sample header; VBC from an ideal 4 uA into one nfet W/L = 1/1 diode shared by all, 3/3 since
  XMRN is 3/3; the figures here are of the 1/1 bias copy): sigma
  0.106 uA at ss_cold (mean -0.03), 0.121 at tt (mean 0.00), 0.156 at ff_hot (mean +0.12);
  ff_hot with seed 2: 0.144 (mean +0.06). 23 to 35 s of CPU each.
- DC over +-4 uA (`python3 tools/cmp_char.py dc CORNER --probe xmpl1,xmn1,xmfb,xmcn,xmcp,xmpl2`):

| corner | X at -4 / 0 / +4 uA | stage 1 pull-up (XMPL1) | XMN1 at -4 / 0 / +4 uA | XMFB at -4 / +4 uA | clamps at 0 uA (N / P) | X at -60 / +60 uA |
|---|---|---|---|---|---|---|
| ss_cold | 0.716 / 0.731 / 0.745 V | 18.5 .. 18.8 uA | 14.6 / 18.7 / 22.8 uA | -3.93 / +4.01 uA | 0.048 / 0.015 uA | 0.471 / 1.151 V |
| tt | 0.676 / 0.691 / 0.704 V | 19.5 .. 19.7 uA | 15.6 / 19.6 / 23.7 uA | -3.89 / +3.99 uA | 0.093 / 0.053 uA | 0.438 / 1.081 V |
| ff_hot | 0.618 / 0.634 / 0.648 V | 20.3 .. 20.5 uA | 16.4 / 20.4 / 24.4 uA | -3.88 / +3.89 uA | 0.193 / 0.200 uA | 0.358 / 1.007 V |

  (XMFB's current from X to A: negative when it sources into X.) Over +-4 uA the feedback
  carries 97 to 100 % of the net current, the clamps at most 0.3 uA; A stays within 0.45 to 0.95 V,
  and within 0.01 to 1.47 V at +-60 uA. The cell's supply current (VDDA's, less the VBC diode's
  4 uA) at the trip: 40.9 uA at ss_cold, 43.5 at tt, 46.0 at ff_hot (before the resize: 32.9 at
  ss, -10 C, 36.8 at tt, 38.6 at ff, 100 C). Fifteen comparators draw about 100 uA more than
  before at tt, about 0.2 mW; the power bench was not run.
- Steps alone (`python3 tools/cmp_char.py step CORNER`, 85 fF on X): ss_cold 2.61 / 2.09 / 4.55
  / 3.96 ns, tt 2.39 / 1.90 / 4.06 / 3.52 ns, ff_hot 2.39 / 1.88 / 3.79 / 3.47 ns.
- Delay bench, schematic (`signoff sim signoff/tatflash.toml delay --corner C --schematic -j 2
  --out build/signoff/cmp_delay_C`; 292, 303 and 312 s of CPU for tt, ss_cold and ff_hot, three
  temperatures each), nominal devices, code 4:

| corner, temp | t_dec (worst step) | far steps, slice 0 up / down, slice 14 up / down | q_max | th_dev_lsb |
|---|---|---|---|---|
| tt, -10 C | 5.08 ns (far_dn_0) | 4.29 / 5.08, 4.33 / 2.84 ns | 1.16 uA ns | 0.155 |
| tt, 27 C | 5.32 ns (far_dn_0) | 4.53 / 5.32, 4.56 / 2.95 ns | 1.27 uA ns | 0.155 |
| tt, 100 C | 5.93 ns (far_dn_0) | 5.04 / 5.93, 5.78 / 3.30 ns | 1.58 uA ns | 0.135 |
| ss_cold, -10 C | 5.70 ns (far_dn_0) | 4.62 / 5.70, 4.93 / 3.08 ns | 1.19 uA ns | 0.075 |
| ss_cold, 27 C | 5.92 ns (far_dn_0) | 4.85 / 5.92, 5.25 / 3.23 ns | 1.28 uA ns | 0.075 |
| ss_cold, 100 C | 6.74 ns (far_up_14) | 5.32 / 6.59, 6.74 / 3.55 ns | 1.57 uA ns | 0.075 |
| ff_hot, -10 C | 4.65 ns (far_dn_0) | 4.15 / 4.65, 4.04 / 2.75 ns | 1.27 uA ns | 0.248 |
| ff_hot, 27 C | 4.92 ns (far_dn_0) | 4.32 / 4.92, 4.22 / 2.84 ns | 1.35 uA ns | 0.222 |
| ff_hot, 100 C | 5.54 ns (far_dn_0) | 4.88 / 5.54, 5.31 / 3.16 ns | 1.64 uA ns | 0.195 |

  Every run meets the 8.5 ns aim and the 7 ns stretch on the schematic. th_dev_lsb at ff_hot,
  -10 C is 0.248 LSB against 0.3 (0.222 with the old cell in the whole run of 6f296cc). The same
  bench at ss_cold, 100 C with the drawn slices extracted (`--corner ss_cold --at temp=100`
  without --schematic, after `make layout`; 112 s of CPU): 9.83 ns (far_up_14), against 10.
- Stability bench, schematic (`signoff sim signoff/tatflash.toml stability --corner C
  --schematic -j 1`, 41 to 71 s of CPU each): comparator loop of slice 0 / slice 14 at the trip

| corner | slice 0 | slice 14 |
|---|---|---|
| tt | 60.7 deg, 215 MHz, T(1 kHz) 31.0 dB | 61.2 deg, 216 MHz, 30.4 dB |
| ss_cold | 58.8 deg, 197 MHz, 33.0 dB | 59.7 deg, 198 MHz, 32.8 dB |
| ff_hot | 64.7 deg, 215 MHz, 27.0 dB | 64.5 deg, 211 MHz, 26.8 dB |

  (The loop gain is about 10 dB higher than with the old units: gm1 at 20 uA and the longer
  pfet units' output resistance; the margin falls 5 to 12 deg.)
- Start-up bench (`signoff sim signoff/tatflash.toml startup --corner C --samples 0 -j 1`, at each
  corner's own temperature; and `--corner ff_hot --at temp=-10 --samples 0`, `--corner ss_cold
  --at temp=-10 --samples 2`): wrong_outputs 0 in all six runs (every X started at either rail
  at IIN = 0 and 60 uA, and both power-ups); bias_err_pct 1.5 to 3.5 %.
- Trim bench (`signoff sim signoff/tatflash.toml trim --corner ss_cold --samples 2 -j 1`, -10 C,
  mismatch samples 1 and 2): all 120 thresholds found in each; dnl_lsb 0.240 / 0.290, inl_lsb
  0.297 / 0.298, span_lsb 0.943 / 0.933; dnl_raw_lsb 0.328 / 0.582 (stretch row, missed as before).

Not run with the resized cell: the tempco, staircase, power and model benches; the trim bench at
tt and ff_hot; the delay bench's extracted runs other than ss_cold, 100 C; the drawn block's own
configuration (signoff/tf_slice3.toml: DRC, LVS); mismatch samples of the delay and stability
benches; .noise.

Figures of the third cut before the resize (2026-12-24, units W=1 L=0.15). Bench runs: `signoff sim signoff/tatflash.toml BENCH --corner C
[--at temp=T]` in the worktree after the merge of main (collapsed units, Cwx = 25 fF), schematic,
nominal devices, trim code 4. Scratch runs (decks not kept in the project): one slice 0 and one
slice 14 with the real tf_bias, tf_split, tf_branch, tf_refunit and tf_trim, Cwx = 25 fF, 13 more
branches on VGP, the sign-off's model and res/cap files per corner; or tf_cmp alone with VBC from
an ideal 4 uA into a W/L = 1/1 nfet diode.

Decision delay (delay bench, worst step, ns; far = 0 -> T'+2 or 60 -> T'-2 uA at slices 0, 7, 14).
Cell 3b0947c has the first inverter at L = 0.3, f44f207 (committed) at L = 0.5:

| corner, temp | cell | t_dec (worst step) | worst near step | far steps, slices 0 / 7 / 14: up, dn | q_max | th_dev_lsb |
|---|---|---|---|---|---|---|
| ss_cold, -10 C | f44f207 | 6.16 ns (far_dn_0) | 4.61 ns | 4.44, 6.16 / 5.33, 4.72 / 5.82, 3.44 ns | 2.06 uA ns | 0.055 |
| ss_cold, -10 C | 3b0947c | 5.89 ns (far_dn_0) | 4.40 ns | 4.27, 5.89 / 5.09, 4.53 / 5.58, 3.19 ns | 1.83 uA ns | 0.075 |
| ss_cold, 27 C | f44f207 | 6.45 ns (far_dn_0) | 4.85 ns | 4.66, 6.45 / 5.53, 4.87 / 5.92, 3.50 ns | 2.03 uA ns | 0.035 |
| ss_cold, 100 C | f44f207 | 7.09 ns (far_dn_0) | 5.24 ns | 5.06, 7.09 / 6.11, 5.33 / 6.90, 3.71 ns | 2.18 uA ns | 0.035 |
| tt, -10 C | f44f207 | 5.81 ns (far_dn_0) | 4.26 ns | 4.07, 5.81 / 4.69, 4.24 / 4.93, 2.97 ns | 1.82 uA ns | 0.035 |
| tt, 27 C | f44f207 | 6.13 ns (far_dn_0) | 4.49 ns | 4.31, 6.13 / 4.96, 4.40 / 5.19, 3.07 ns | 1.85 uA ns | 0.035 |
| tt, 100 C | f44f207 | 6.83 ns (far_dn_0) | 4.91 ns | 4.75, 6.83 / 5.68, 4.82 / 6.24, 3.34 ns | 2.00 uA ns | 0.055 |
| ff_hot, -10 C | f44f207 | 5.56 ns (far_dn_0) | 3.98 ns | 3.90, 5.56 / 4.41, 3.97 / 4.51, 2.76 ns | 1.69 uA ns | 0.035 |
| ff_hot, -10 C | 3b0947c | 5.36 ns (far_dn_0) | 3.79 ns | 3.65, 5.36 / 4.17, 3.78 / 4.33, 2.55 ns | 1.60 uA ns | 0.035 |
| ff_hot, 27 C | f44f207 | 5.93 ns (far_dn_0) | 4.21 ns | 4.13, 5.93 / 4.65, 4.17 / 4.78, 2.86 ns | 1.75 uA ns | 0.055 |
| ff_hot, 100 C | f44f207 | 6.63 ns (far_dn_0) | 4.69 ns | 4.60, 6.63 / 5.37, 4.62 / 5.87, 3.15 ns | 1.98 uA ns | 0.075 |
| ff_hot, 100 C | 3b0947c | 6.37 ns (far_dn_0) | 4.44 ns | 4.36, 6.37 / 5.11, 4.41 / 5.63, 2.93 ns | 1.88 uA ns | 0.075 |

Every row meets the 8.5 ns aim and the 6 uA ns charge; the worst step is slice 0's far step
60 -> T'-2 uA everywhere. The comparator alone takes about 3 ns for that step (next table), so
by difference the rest, 3 to 4 ns, is the splitter head and branch falling from 68 to about 8 uA;
that share grows with temperature (ss_cold 100 C: 7.09 ns, over the 7 ns stretch row). The
second cut read 11.09 ns at ss_cold, -10 C (Cwx 4 fF); the first inverter at L = 0.5 costs
0.2 to 0.3 ns against L = 0.3 (ss_cold, -10 C: 6.16 against 5.89 ns).

Comparator alone (scratch, IIN held at the slice's threshold, ideal current steps into X with
1 ns edges, from the step's midpoint to V at VDDA/2; cell 3b0947c, first inverter at L = 0.3,
unless marked; the thresholds held are those of the start-up runs, to 0.1 uA):

| corner, temp | slice 0: -2 -> +2 / +2 -> -2 / +58 -> -2 / -58 -> +2 uA | slice 14: same steps |
|---|---|---|
| ss 1.62 V, -10 C | 1.77 / 1.51 / 2.75 / 2.94 ns | 1.97 / 1.72 / 3.36 / 3.57 ns |
| ss 1.62 V, -10 C, committed cell (f44f207) | 1.96 / 1.73 / 2.96 / 3.12 ns | 2.16 / 1.95 / 3.58 / 3.77 ns |
| tt 1.8 V, 27 C | 1.51 / 1.37 / 2.41 / 2.56 ns | 1.64 / 1.60 / 3.02 / 3.11 ns |
| ff 1.98 V, 100 C | 1.43 / 1.35 / 2.29 / 2.60 ns | 1.62 / 1.52 / 2.83 / 3.60 ns |
| ff 1.98 V, -10 C | 1.29 / 1.18 / 2.07 / 2.18 ns | 1.41 / 1.34 / 2.55 / 2.61 ns |

Phase margin of the comparator loop (stability bench, Tian's method at XMFB's X terminal, at the
trip point; Cwx = 25 fF; cell 3b0947c, whose inverters, outside the loop, are the only difference):

| corner | slice 0 | slice 14 |
|---|---|---|
| tt | 69.4 deg, 242 MHz, T(1 kHz) 20.2 dB | 73.0 deg, 188 MHz, 20.9 dB |
| ss_cold | 66.2 deg, 223 MHz, 23.6 dB | 69.7 deg, 176 MHz, 23.2 dB |
| ff_hot | 77.1 deg, 238 MHz, 17.2 dB | 69.8 deg, 175 MHz, 19.2 dB |

(At ss_cold with the slices' old 4 fF: 64.8 / 67.5 deg.) The loop gain is only about 20 dB: XMFB
is far below XMN1's output resistance, and the loop only has to hold X within about 15 mV over
+-2 uA (X moves 7.5 mV per uA at tt, scratch DC sweep).

DC (scratch, slices 0 and 14, nominal; the trip is X at zero net current):

| corner, temp | X at the trip | X at -57.6 uA | X at +58.4 uA |
|---|---|---|---|
| ss 1.62 V, -10 C | 0.79 V | 0.50 V | 1.17 V |
| ss 1.62 V, 100 C | 0.72 V | 0.40 V | 1.13 V |
| tt 1.8 V, -10 C | 0.75 V | 0.49 V | 1.11 V |
| tt 1.8 V, 100 C | 0.70 V | 0.39 V | 1.08 V |
| ff 1.98 V, -10 C | 0.72 V | 0.48 V | 1.05 V |
| ff 1.98 V, 100 C | 0.67 V | 0.38 V | 1.03 V |

Clamp currents at the trip (tf_cmp alone): XMCN 25 to 150 nA, XMCP 30 to 220 nA over tt, ss, ff at
-10, 27 (tt) and 100 C; they differ by at most 0.08 uA (0.02 LSB). Threshold error at code 4 from
the delay bench (th_dev_lsb, |error + 0.125 LSB|): see the delay table.

Supply current of the cell (tf_cmp alone, operating point, committed cell; the 4 uA of the VBC
diode in tf_bias not counted):

| corner | net -2 uA | at the trip | net +2 uA |
|---|---|---|---|
| tt 1.8 V, -10 / 27 / 100 C | 35.0 / 35.5 / 36.3 uA | 35.2 / 36.8 / 36.9 uA | 29.6 / 30.4 / 31.9 uA |
| ss 1.62 V, -10 / 27 / 100 C | 33.2 / 33.8 / 34.9 uA | 32.9 / 33.7 / 35.1 uA | 27.4 / 28.2 / 29.6 uA |
| ff 1.98 V, -10 / 27 / 100 C | 36.5 / 36.9 / 37.6 uA | 39.1 / 38.8 / 38.6 uA | 32.1 / 33.1 / 34.9 uA |

It is 36 uA of units (4 replica, 12 stage 1, 8 stage 2 when S2 is low, 4 + 8 for the clamp
biases) plus the inverters' crowbar current near the trip point. With the first inverter at
L = 0.3 the cell drew 42.3 uA at the trip at ff, -10 C.

Start-up from the rails (scratch, doc/notes/tf_cmp-second-state-and-cold-bias.md): X of slices 0
and 14 pinned to VSSA, then to VDDA, released after 10 ns, at IIN = 0, 4, 30, 56, 60 uA (net
-57.6 to +58.4 uA); ss, tt, ff at -10 and 100 C, nominal and mismatch seeds 1, 2, 3 (MC_MM_SWITCH
= 1): 480 decisions, none wrong, for both the cell of 3b0947c and the committed one; with the
committed one also seeds 4, 5, 6 at -10 C at each corner, 180 decisions, none wrong.

Not run yet: the trim, tempco, staircase, startup and power benches with this cell; mismatch
samples in the project's benches; .noise (the poly resistors and the clamps add input noise
current, not estimated); extraction (the resistors are about 54 and 27 um of 0.35 um poly).

## Second cut (replaced)

Class-AB stage 1 (input pfet and nfet on X with limiters between their drains), an NMOS triode
feedback XMFB with its gate at X + 1 V from a pfet follower, followers with their gates on A as
the clamps of X, and a 4.5 fF MIM capacitor across XMFB. It had a second DC state (X at 0 V,
V = 1) at -10 C, and at ss, 1.62 V, -10 C its stages idled at 1.3 and 0.9 uA (decision delay
11.09 ns). Causes and runs: doc/notes/tf_cmp-feedback-hang.md, tf_cmp-hang-cold-mismatch.md,
tf_cmp-phase-margin.md, tf_cmp-drive-vs-quiescent.md and tf_cmp-second-state-and-cold-bias.md.
Its figures are in git history (this file before the third cut).

## Trim of the sink's 1.5 uA part
See doc/notes/tf_trim-sink-stack.md.
