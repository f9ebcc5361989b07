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
