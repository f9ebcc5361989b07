# Comparator (tf_cmp) and trim DAC (tf_trim)

Status: tf_trim meets its requirements in the schematic runs listed below. tf_cmp is a second cut.
It trips with the right polarity at a small offset, clamps X at +-60 uA and recovers from the far
steps, and draws at most 36 uA at its trip point. It still misses two budgets: the decision delay
(2.6 to 4.1 ns at tt and ff_hot, up to 6.2 ns at ss_cold, against 3 ns) and the phase margin of the
XMFB loop (44-47 deg at tt and ff_hot, 35 deg at ss_cold, about 30 deg with 5 reference units,
against 45 deg). The figures below come from plain ngspice decks on the schematic. The bias was a
test stand-in (ideal currents into kit diodes: VBP 1 uA, VBN 2 uA, VBC 4 uA, VCP = VBP - 0.35 V,
VCN = VBN + 0.35 V). The corners were tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C) and ff_hot
(1.98 V, 100 C), with no mismatch.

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

## tf_cmp (second cut)

Structure (cells/tf_cmp.spice; class-AB current comparator after Traff, Electronics Letters 1992,
with NMOS resistive feedback):
- Bias replica: an nfet W=1 L=1 on VBC (4 uA) into a diode pfet W=1 L=0.5 gives VPL, the gate of
  every pfet limiter. The comparator needs nothing but VBC.
- Stage 1 on X: input pfet W=1.26 L=0.15 and input nfet W=2 L=0.15. Between their drains sit a
  pfet limiter of three separate W=1 L=0.5 units on VPL (12 uA) and an nfet limiter W=4 L=0.5 on
  VBC (about 20 uA). The pull-up cap is the smaller one, so the trip lies where the input nfet
  carries 12 uA: X = 0.71 to 0.75 V over corners, and the quiescent current is set by VBC
  instead of by the inverter's own crowbar current at tt and ff_hot. At ss_cold the input pfets
  (Vsg = 0.9 V) give less than their caps: stage 1 runs at 1.3 uA and stage 2 at 0.9 uA
  (operating point at the ss_cold trip), which is why ss_cold is the slowest corner.
- Clamp: nfet follower W=2 L=0.15 and pfet follower W=4 L=0.15, gates on A, sources on X. Both
  are off at the trip (A = X); one of them carries the current when it is large.
- XMFB: nfet W=0.42 L=2 in triode from A to X. Its gate G is X + about 1 V, from a pfet follower
  W=0.42 L=0.3 biased with about 2 uA from VPL. With its gate at VDDA, XMFB took the whole
  pull-up of stage 1 when X fell and the circuit had a second DC state with X at 0 V
  (doc/notes/tf_cmp-feedback-hang.md). With G, XMFB saturates at a few uA. G is derived from
  VBC (bias) and X (level). At ss_cold X + 1 V is above the supply and G sits at VDDA.
- Stage 2: a copy of stage 1 at 2/3 of the width (8 uA), so its switching point is A's value at
  zero current. Then two plain inverters (L=0.3) to V, which drives a sky130_fd_sc_hd__dfrtp_1 D
  pin and 10 fF. X -> A -> S2 -> Q0 -> V: four inversions, V = 1 for a positive net current.

Bench (scratch, test decks not kept in the project): the load on X is a pfet cascode W=4 L=0.5 on
VCP fed by an ideal current (the branch), N cascoded reference units (nfet W=1 L=2 under W=1
L=0.5), tf_trim at code 4 and 4 fF. V carries the dfrtp_1 and 10 fF. The trip is found by a DC
sweep of the branch current (V at VDDA/2). Steps: edge 0.2 ns, delay from the step's midpoint to V
at VDDA/2.

DC at the trip point, 33 reference units (offset = current into the comparator's X pin at the
trip; the net current into X there also carries the test bias's own unit errors, -2.1 to -2.8 uA):

| corner | X at trip | offset into tf_cmp | current at trip | own current at +-2 uA | X at -60 / +60 uA | own current at -60 / +60 uA |
|---|---|---|---|---|---|---|
| tt | 0.751 V | +0.03 uA | 15.4 uA | 11.5 / 11.7 uA | 0.708 / 1.171 V | 8.6 / 4.2 uA |
| ss_cold | 0.714 V | -0.07 uA | 6.1 uA | 4.7 / 6.9 uA | 0.568 / 1.199 V | 4.5 / 3.8 uA |
| ff_hot | 0.729 V | +0.18 uA | 35.8 uA | 16.7 / 20.0 uA | 0.685 / 1.200 V | 13.4 / 10.5 uA |

"Own current" at -60 uA is I(VSSA) of the cell, at +60 uA I(VDDA): the clamp current that the
followers pass between the supply and X is left out. At the trip point every stage sits at its
switching point, so the two plain inverters add their crowbar current: that is most of the
35.8 uA at ff_hot. The current spans 6:1 over the corners (80:1 in the first cut).

Decision delay, 33 reference units (the slowest slice's load):

| corner | -2 -> +2 uA | +2 -> -2 uA | -58 -> +2 uA | +58 -> -2 uA |
|---|---|---|---|---|
| tt | 3.89 ns | 2.77 ns | 3.89 ns | 3.54 ns |
| ss_cold | 6.20 ns | 4.45 ns | 6.14 ns | 5.35 ns |
| ff_hot | 3.21 ns | 3.04 ns | 3.52 ns | 4.07 ns |

With 5 reference units: 3.68 / 2.57 / - / 3.28 ns at tt and 5.53 / 3.95 / - / 4.74 ns at
ss_cold. The -58 uA step does not exist for slice 0 (its reference sinks 10 uA) and was not run.
Where the time goes (tt, -2 -> +2 uA, in a run with followers of W 3/6, otherwise these sizes): A needs 2.0 ns to fall from 1.31 V (the edge of the dead
zone, where XMFB saturates at about 2 uA) through its zero-current value, stage 2 another 1.7 ns
(its overdrive is only about 0.1 V, because on that side XMFB stays in triode and A moves little),
the inverters 0.35 ns.

Stability of the XMFB loop (Tian's method in the project's tfmeas/loopgain.py: 0 V probe and AC
current at XMFB's X-side terminal, bias at the trip found by DC in the same bench):

| corner / load | T at 1 kHz | unity-gain frequency | phase margin |
|---|---|---|---|
| tt, 33 units | 44.9 dB | 176 MHz | 46.5 deg |
| ss_cold, 33 units | 49.6 dB | 79 MHz | 34.9 deg |
| ff_hot, 33 units | 36.1 dB | 158 MHz | 43.6 deg |
| tt, 5 units | 46.5 dB | 260 MHz | 30.6 deg |
| ss_cold, 5 units | 57.3 dB | 113 MHz | 29.1 deg |

The second pole is at A (XMFB's resistance against A's capacitance). A shorter XMFB raises the
margin (62 deg at tt with L=1, in an earlier sizing) but brings back the second DC state; a
longer one (L=2.5) lowers it to 41 deg (tt, 33 units). Smaller followers (W 1.5/3) or a wider input pfet did not help (29 to 37 deg).

What is not met, and what the next step is:
- Delay: the -2 -> +2 uA direction and all of ss_cold. The dead zone that A must cross after a
  -2 uA input (XMFB saturates at about 2 uA) and the small overdrive of stage 2 on the other side
  are the two terms. A feedback element that stays linear over +-3 uA while still saturating
  below the 12 uA pull-up would cut both.
- Phase margin below 45 deg at ss_cold and with 5 units at every corner run.
- Not run: mismatch (offset sigma), .noise, the trim DAC's settling with the comparator holding X,
  and the delays with the real tf_bias.

## Trim of the sink's 1.5 uA part
See doc/notes/tf_trim-sink-stack.md.

## Feedback capacitor XMFBC (added after the whole-core stability run)

The stability bench on the whole core (tt, schematic) read 34.6 deg (slice 0) and 39.5 deg
(slice 14) for the XMFB loop, under the 45 deg row. A kit MIM capacitor XMFBC, 1.5 x 1.5 um
(about 4.5 fF), now sits across XMFB (A to X). Scratch runs with the load and stand-in bias
above, 5 reference units: phase margin 56 / 55 / 47 deg at tt / ss_cold / ff_hot; decision delay
-2 -> +2 uA 4.4 / 7.8 / 3.4 ns and +2 -> -2 uA 3.1 / 5.0 / 3.2 ns (before: 3.7 / 5.5 / 3.0 and
2.6 / 4.0 / 2.8 ns). The tables above are from before the capacitor. Cause and trials:
doc/notes/tf_cmp-phase-margin.md. Whole-core figures: the README's results table.
