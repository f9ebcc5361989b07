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

## 1 us ramp: the start-up path is not done yet (open)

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
