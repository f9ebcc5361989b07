* tf_bias: bias generator of tatflash. Ports: VDDA VSSA IREF VBN VBP VCN VCP VBC.
* Every mirrored current comes from IREF (8 uA into pin IREF). The only other current is the
* 1.3..1.9 uA (in three branches) of the input regulator's own bias (kit poly resistor from VDDA);
* it sets no output current.
* Chain: IREF -> regulated NMOS input (VBI) -> NMOS copy 1:1 -> PMOS diode VBP (8 x 1 uA units)
* -> 128 PMOS 1 uA units (a 16x scaled copy of IREF) -> VBN diode of 64 units at 2 uA each.
* One self-biased loop: VCP sets the cascodes of the 128 copies that feed the VBN diode, and VBN
* sets VCP's own sinks. Its dead state at power-up is left by XNPS, a small sink on VBI, which IREF
* alone sets (doc/notes/tf_bias-power-up-dead-state.md); the start-up bench shows it (startup_bias).
.subckt tf_bias VDDA VSSA IREF VBN VBP VCN VCP VBC
* --- regulated input (flipped voltage follower): pin IREF held at V(nrs), 0.25..0.39 V, not at a
* Vgs: the bench's source resistance (10 MOhm) then leaks 25..39 nA instead of ~80 nA (~0.8 V).
* input devices: 4 W/L = 16/8 units as one kit instance (m = mult = 4) (area 128 um2 each; ~2.4 uA a unit, weak inversion,
* Vdsat ~0.1 V: saturated at the pin's 0.25..0.39 V, so the few mV between the pin and the copy's
* drains matter little; 4/16 units read -0.3 uA at slice 14 from 24 mV), drains on the pin, gates VBI
XI IREF VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* regulator XRFB (loop node VBI, its first node): common-gate nfet W/L = 0.55/0.5, at the copy
* cascodes' current density (2.4 uA per um) with its ~1.3..1.9 uA, from VBI
* down to the pin; the pin rising cuts its current and VBI rises: the input devices then sink
* IREF + IB with the pin at VRG - Vgs. Loop: VBI (~9 pF of gates, 1/gds) dominant, the pin
* (0.5 pF of the bench against 1/gm of XRFB, ~30 uS) second (phase margin: doc/design-mirrors.md)
XRFB VBI VRG IREF VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
* the regulator's bias: a kit high-resistance poly resistor (W/L = 0.35/500, ~0.47 MOhm) from
* VDDA into a stacked nfet diode: XRD (the same device as XRFB, same current: same Vgs) on XRS
* (W/L = 0.5/8 with its gate on VRG, triode: V(nrs) 0.25 V ss_cold .. 0.39 V ff_hot). VRG = V(nrs) + Vgs(unit).
* I ~ (VDDA - 1.05 V)/0.47 MOhm: 1.3..1.9 uA over supply and corners; only the pin's voltage and
* the loop's gm depend on it
XRB VDDA VRG VSSA sky130_fd_pr__res_high_po w=0.35 l=500
XRD VRG VRG nrs VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRS nrs VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* its copy (same stack, gates VRG) pulls the same current from the PMOS diode XRP; XRP's two copies
* give IB into VBI (through XRFB into the input devices) and take the same IB back from pbd
* (the copy side below), so the VBP diode carries IREF alone. Long PMOS (W/L = 2/8, area 16 um2,
* sigma ~1 %: ~30 nA between the two copies) in saturation at Vsd 0.9..1.2 V
XRD2 nrp VRG nrs2 VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRS2 nrs2 VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP nrp nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 VBI nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 pbd nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS copy 1:1 of the input devices into the VBP diode: IREF + IB, less the IB of XRP2.
* Cascodes (the 1/0.5 unit, gate VRG, ~2.4 uA a unit, the density of XRFB) hold the copy's drains at the pin's
* voltage (same unit, same density, same gate)
XIO nio VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XIOC pbd VRG nio VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* VBP diode: 8 cascoded 1 uA PMOS units (W/L = 1/2, the pedestal/trim unit) with cascodes
* (1/0.5, gate VCP); wide-swing diode (gates on the cascode drain pbd) so that its drains sit at
* the pedestal and trim units' drain voltage
XPB pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
XPBC pbd VCP pb VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
Rvbp pbd VBP sky130_fd_pr__res_generic_m1 w=0.5 l=2
* 16x scaled copy of IREF: 128 cascoded 1 uA PMOS units feed the VBN diode (128 uA)
XPF pf VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ 128 units as one kit instance (m = mult = 128)
XPFC nbd VCP pf VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128 $ 128 units as one kit instance (m = mult = 128)
* VBN diode: 64 reference units (W/L = 1/2 at 2 uA) under 64 unit cascodes (1/0.5,
* gate VCN), so its drains sit at the ladder units' drain voltage; area 128 um2 gives
* sigma(VBN) ~0.3 mV, shared by every reference. Gate VBN on the cascode drain nbd.
XB nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units as one kit instance (m = mult = 64)
XBC nbd VCN nb VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units as one kit instance (m = mult = 64)
Rvbn nbd VBN sky130_fd_pr__res_generic_m1 w=0.5 l=2
* VCN: NMOS diode W/L = 0.5/16 at 1 uA: VCN ~ Vgs(unit cascode) + ~0.25 V, so every NMOS
* mirror device under a VCN cascode keeps Vds ~0.33..0.38 V (> Vdsat ~0.1 V); fed by a 1 uA unit
XVCN VCN VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN0 pn0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNC0 VCN VCP pn0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCP: 4 PMOS diodes W/L = 1/12 at 1 uA each: VCP ~ VDDA - (Vsg(unit cascode) + ~0.25 V);
* sinks: half-density uncascoded NMOS on VBN (W/L = 1/4, Vdsat ~0.1 V; VBN is a stiff node, so the
* kicks of VCP do not reach the chain), saturated with VCP near 0.1 V at ss_cold; plus one small sink
* on VBI (XNPS, W/L = 1.3/8, ~0.2 uA), which the regulated input sets from IREF alone: VBN needs the
* VBP diode, whose cascodes need VCP, so without XNPS the chain has a dead state at power-up
* (doc/notes/tf_bias-power-up-dead-state.md). 4 uA (not 1) lowers the node's impedance: 19 wide
* cascode gates (~1.7 pF of Cgs) hang on VCP and kick it when the branch sources move
XVCP VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XNP VCP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XNPS VCP VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.3 L=8 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* decoupling of VCP to VDDA (kit MIM, ~2 fF/um2, 30 x 30 um: ~1.8 pF): holds VCP against those kicks
XCVCP VDDA VCP sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* decoupling of VCN to VSSA (~0.9 pF), against the kicks of the ladder cascodes' Cgs
XCVCN VCN VSSA sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* VBC: NMOS diode W/L = 1/1 at 4 uA, the comparator bias device's size and density, fed by 4
* cascoded 1 uA PMOS units
XVBC0 VBC VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV pv VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XPVC VBC VCP pv VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
.ends tf_bias
