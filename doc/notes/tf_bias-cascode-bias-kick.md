# tf_bias / tf_split: cascode bias nodes kicked by the input steps

Cause: VCP (1 uA into a W/L = 1/12 diode) and VCH (1 uA into W/L = 1/20) are high-impedance
nodes, and the gate-source capacitance of the wide cascodes on them (19 PMOS cascodes W = 32 um on
VCP, 10 NMOS cascodes W = 16 um on VCH) couples every move of the branch and head sources into
them. In the ss_cold settling run VCP swung from -0.09 V to +0.28 V and VCH from 0.90 V to 1.14 V
over the IIN steps, and recovered over tens of ns: the slice-14 step T-2 -> T+2 settled in 28 ns.

Fix: 4 uA in each of VCP's and VCH's diodes (4 separate units, same density) and kit MIM
decoupling (VCP to VDDA ~1.8 pF, VCN and VCH to VSSA ~0.9 and ~1.3 pF). At tt the slice-14 near
steps then settle in 2.4 ns (were 6.2 ns) and the far 0 -> 60 uA step in 4.2 ns (was 7.4 ns).
