# tf_bias: the chain stayed dead at power-up

Cause: the cascode bias VCP was set by PMOS diodes whose sinks sat on VBN. VBN needs the 128 PMOS
units and the VBP diode, whose cascodes sit on VCP. With every node at 0 V and the supply ramped
up, VCP had no sink current, the PMOS cascodes stayed off and VBN stayed at ~0.27 V: a second,
dead operating point. In the first version the IREF pin also had nowhere to go (its input cascodes
on VCN, which comes from VBP): the pin rose to 26 V against the bench's 10 MOhm.

Run that showed it: pup_tt.sp (scratch: tf_bias alone, VDDA ramped 0 -> 1.8 V in 2 us, IREF
ramped 0 -> 8 uA in 1 us with its 10 MOhm || 0.5 pF, all nodes from 0 V, 20 us). First version:
V(IREF) = 26.2 V, VBN = 0.27 V, supply 0.4 nA at 19 us. With the regulated input alone: pin
0.30 V but VBN = 0.27 V, VBP = 0.01 V, supply 5.7 uA.

Fix, first try: the four VCP sinks moved from VBN to VBI (nfet 6.5/8). It powered up at all three
corners, but in the ss_cold settling run (tr.py) the far steps then took 16 to 17 ns: VCP, kicked by
the branch cascodes, reached VBI through the sinks, and VBI is the regulated input's slow node
(loop unity gain ~3.7 MHz), so the pedestal drifted by 0.2 uA over 30 ns.

Fix kept: the four sinks stay on VBN (a stiff node) and one small sink XNPS (nfet 1.3/8, ~0.2 uA)
on VBI pulls VCP down far enough at power-up to open the PMOS cascodes. Same deck, at 19 us:
tt: pin 0.302 V, VBN 0.753 V, VBP 0.606 V, supply 150 uA; ss_cold: 0.247 / 0.793 / 0.363 V,
147 uA; ff_hot: 0.388 / 0.695 / 0.896 V, 152 uA, equal to the DC operating points (dc.py).

## 1 us ramp: the start-up path (attempt 1 open; attempts 2 to 8 below)

Seen on the start-up bench (doc/notes/bench-startup-first-runs.md): every bias current below
0.001 uA 200 ns after a 1 us ramp at every corner; after a 100 us ramp ss_cold, -10 C still dead.
Cause: VCP's MIM to VDDA (XCVCP) and the cascode gates carry VCP up with the supply; XNPS (0.15 uA)
pulls it down at ~45 mV/us.

Tried (scratch only, not in the cell: tf_bias alone, the bench's supply through 1 Ohm + 1 nH and
IREF 0 -> 8 uA with 10 MOhm || 0.5 pF, 1 us ramp, tf_core's loads lumped as linear capacitors:
VBP 3 pF, VCP 2.5 pF, VBN 6 pF, VCN 1.6 pF to their rails; nominal devices): a start-up node su,
pulled up by a weak PMOS and down by a stack of two nfets on VBN and VCN, that while high pulls VCP
down, draws from the VBP diode's node, and lifts VCN and VBI by nfet followers; XNPS removed; the
VCP sinks as stacks of two VBN units; VCN's diode and feed at 7 units. What it showed:
- VBN alone is no sensor: with VCN still at VSSA, the VBN diode's cascodes are off and XPF pulls
  VBN to 1.75 V with no current (tt, 27 C, 1.2 us): VCN must be sensed too.
- Four nodes are slow, not one: VBI (~9 pF of input gates, charged by the regulator's 1..2 uA),
  VBP (~3 pF, 8 uA), VCN (~3 pF; one 8/7 uA diode of ~6 uS: ~0.5 us time constant) and VCP
  (~4 pF; 4 uA diodes of ~16 uS: ~0.27 us). A pull that overshoots VCP or VCN leaves them to
  settle with these time constants, and the bench reads XVCN's and XVCP's currents.
- With all of it, tt, 27 C: su falls at ~1.3 us, XPB 7.17 uA at 1.5 us, 8.31 at 2 us, 7.97 at
  3 us; XVCN and XVCP still off by 20 to 25 % at 2 us: not within 200 ns of the ramp's end.
  su rose only from ~0.9 us on (a pull-up of 2 x W/L 0.42/20 is too weak); at ss, -10 C the
  W = 0.42, L = 20 pfet stopped the run (BSIM4 parameter check), so ss_cold was not seen.
Open: a faster su (a stronger pull-up with a bounded static current), pre-charge of VBI, VCN and
VCP to about their levels rather than to the rails, and more current (gm) in the VCN and VCP
diodes or less decoupling on them; then the bench at every corner and the delay bench.

## Attempts 2 to 8 (scratch, then the cell)

Scratch deck for all of these (/work/scratch_bias2/pup.py, not in the repository): the start-up
bench's own fixture around the whole tf_core (tfbench.fixture, ramp form, trim code 4, flip-flop
loads), one power-up transient with the 1 us ramp from every node at 0 V, nominal devices, bias
currents read at 1.2 us. Percentages are the largest error of the six bench currents there.

- Attempt 2: exact VCP current by a level-shifted diode (XVCP's drain on VCPD, 4 cascoded ladder
  units as its sink, follower XVF from VCPD to VCP) plus attempt 1's start-up node (weak PMOS
  pull-up). The chain came up (tt 27 C) but su relaxed back and forth and XPB read -24 % at 1.6 us
  (ss_cold -81 %): VBI (~9 pF of input gates) was charged by IREF alone and the pin ran up to
  8..10 V against the bench's 10 MOhm. Also learnt: with exact 1 uA units XVCP (1/12) wants VCP
  below 0 at ss_cold; its L sets VCP over corners (1/12: -0.00 / 0.22 / 0.48 V ss/tt/ff at 1 uA).
- Attempt 3: poly-resistor pull-up on su (rises with VDDA from the first volt), su clamped by two
  diodes, a follower from su into VBI, a pin clamp. tt: 1.2 us +68 % (XVCP); ss_cold +38 %: VBI
  overshot and the pin still stood at ~1.3 V, whose charge then had to leave through XI.
- Attempt 4: the input devices diode-connected by a switch (XSW) while su is high, so IREF charges
  VBI directly at the right level, plus a small PMOS current into it. tt within 4 %; ss_cold
  +17 % (XVCP): VCPD, pulled to VSSA during start-up, recovers at ~1 uA / 0.8 pF at ss_cold,
  where VCP sits near VSSA and XVCP has little excess current.
- Attempt 5: VCPD held one diode Vgs up instead (XSDD-XSD), VCN lifted by a follower (XSC).
  tt 1.2 us +3.4 %; ss_cold +2.5 % XPB but +9.5 % XVCN (one 8/7 uA unit, then 7, settle VCN in
  ~90 ns) and +17 % XVCP when XVCP was sized L = 10.
- Attempt 6: VCN diode and feed 14 units (16 uA), XSW 16 um low-Vt. ss_cold within 1.4 %, but tt
  +13..18 %: the start-up let go at ~0.8 us, before the ramp's end, and the regulator (upward
  slew = its bias IB ~1 uA into ~9 pF) could not follow the rest of IREF's ramp: the pin ran up.
- Attempt 7: regulator bias into VBI doubled (XRP1, XRP2, XRFB two units each) and the input
  devices 12/8 instead of 16/8 (VBI ~6.5 pF): regulator loop 57.6 / 60.2 / 62.4 deg at
  ss_cold / tt / ff_hot (tf_bias alone with lumped loads; the 16/8 cell gave 52.5 / 54.7 / 57.2
  there), XVCP L = 11.5 (VCP 0.011 / 0.235 / 0.490 V ss_cold / tt / ff_hot, DC, tf_bias alone).
  Scratch at 1.2 us: tt 27 C +1.6 %, ss_cold +2.2 %, ff_hot +0.3 %. The bench then read (schematic,
  nominal devices, trim code 4): ss_cold -10 C 2.17 %, tt -10 C 1.59 %, ff_hot -10 C 0.45 %,
  ff_hot 100 C 0.55 %, but tt 100 C 8.72 % and ss_cold 100 C 10.06 %: hot, the chain comes up
  early, and the regulator's PMOS diode node nrp (~0.7 pF of XRP, XRP1, XRP2 gates, charged by IB)
  came down only at ~1 us, so the regulator had no slew at all during the ramp (XRP1 0.002 uA at
  0.8 us, tt 100 C); at ss_cold 100 C VCPD fell to 0.3 V after the start-up let go, with VDDA
  still ramping.
- Attempt 8: XSNR pulls nrp down while su is high, XDCL (low-Vt, gate VRG, W/L = 2/1) holds VCPD
  above ~0.6 V. Scratch at 1.2 us: tt 100 C -3.3 %, ss_cold 100 C +3.3 % (XVCP), ff_hot 100 C
  -3.7 % (XVCN, the VBP diode following VDDA's ramp), ss_cold -10 C +2.1 %. The bench with 3
  samples read 6.23 % at ss_cold, 100 C, sample 2 (XVCP +6.2 % at 1.2 us, +1.9 % settled).
- Attempt 9 (the cell, commit 25ab405): XDCL at W/L = 8/1 clamps VCPD higher
  (scratch ss_cold 100 C: XVCP +1.7 % at 1.2 us, was +3.3 %; DC leak <= 1 nA). Start-up bench, all
  18 runs of the rows (3 samples, tt / ss_cold / ff_hot at -10 and 100 C): bias_err_pct 2.01 to
  4.72 %, met everywhere (doc/notes/bench-startup-after-tf_bias-start-up.md).

## Final design (cells/tf_bias.spice)

- Start-up node su: kit poly resistor from VDDA (2.7..4.4 uA in operation, through the sensing
  stack); pulled down by 4 VBN units in series with 4 units on VCN (VBN alone is no sensor: with
  VCN low the VBN diode's node floats up with no current). While su is high: VCP pulled to VSSA
  (XSU), VCPD held a diode up (XSDD-XSD), pbd pulled (XSB, ~12 uA), VCN lifted (XSC), nrp pulled
  (XSNR), the input devices diode-connected to the pin (XSW, low-Vt) with a small PMOS current
  (XSPI-XSSI). Off in operation: su 50..100 mV, every start-up gate below threshold.
- VCP generator: level-shifted diode, so that XVCP's current is 4 ladder units (8 uA) by KCL
  although VCP sits 0.01 V above VSSA at ss_cold, where any sink on VCP would be in triode
  (a ladder unit at 80 mV carries 66 % of its current). New loop, read by the stability bench
  (vcp_iin0, node VCPD). The old 1.8 pF MIM on VCP is gone: the follower (1/gm ~4 kOhm) holds it.
- Bench design values changed to what the cell is built to carry: XVCN 14 x 8/7 = 16 uA, XVCP
  4 ladder units = 8 uA (benches/startup.py).
- Static cost: VCN +14.9 uA, VCP +4 uA and the follower's 24 uA, the regulator's second IB copies
  +2 x 1.5 uA, the start-up's 2.7..4.4 uA: tf_bias alone draws 202 uA at tt (DC, dc.py scratch,
  IREF 8 uA excluded) against ~154 uA before.
