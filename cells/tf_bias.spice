* tf_bias: bias generator of tatflash. Ports: VDDA VSSA IREF VBN VBP VCN VCP VBC.
* Every mirrored current comes from IREF (8 uA into pin IREF). Other currents, none of which sets
* an output current: the input regulator's own bias (kit poly resistor from VDDA, 1.3..1.9 uA, and
* its copies of 2 x that into VBI and 8 x that out of pbd), the VCP follower's bias (12 ladder units) and the start-up
* pull-up (kit poly resistor from VDDA, 2.7 (ss, 100 C) .. 4.4 uA (ff, -10 C) into the sensing stack; tf_bias alone, DC).
* Chain: IREF -> regulated NMOS input (VBI) -> NMOS copy 4:1 -> PMOS diode VBP (28 units at 4 IREF,
* so that each PMOS unit on VBP carries Iu = IREF/7 = 8/7 uA: the trim DAC's step, doc/notes/tf_trim-reach.md)
* -> 112 PMOS units (128 uA, a 16x scaled copy of IREF) -> VBN diode of 64 units at 2 uA each.
* One self-biased loop: VCP sets the cascodes of the 112 copies that feed the VBN diode, and VBN
* sets the current of VCP's generator. Its dead state at power-up is left by the start-up circuit
* (node su, at the end), which forces the chain on while VBN or VCN carry no current and then
* turns itself off (doc/notes/tf_bias-power-up-dead-state.md; start-up bench rows startup_bias).
* Design currents the start-up bench reads: XPB 32 (28 units), XPF 128, XVCN 16, XVCP 8, XVBC0 8 uA.
.subckt tf_bias VDDA VSSA IREF VBN VBP VCN VCP VBC
* --- regulated input (flipped voltage follower): pin IREF held at V(nrs), 0.25..0.39 V, not at a
* Vgs: the bench's source resistance (10 MOhm) then leaks 25..39 nA instead of ~80 nA (~0.8 V).
* input devices: 4 W/L = 9/6 units as one kit instance (m = mult = 4) (area 54 um2 each; against
* the 16 units of the 4:1 copy XIO, sigma ~0.32 % by area from the 1:1 12/8 pair's ~0.3 %).
* 9/6, not 12/8: VBI carries the gates of 4 + 16 units, and that charge is what the start-up and
* the regulator must bring while IREF ramps up. 12/8 (~16 pF) came up late at ss_cold (pedestal
* 0.27 uA at 1.2 us) and overshot at tt, -10 C (+15 %); 9/6 (~9 pF, the 1:1 16/8 cell's load,
* now met by 2 IB and the start-up with its 4-unit XSPI) reads 1.2 to 3.7 % on the start-up bench
* (18 runs, 3 samples; doc/notes/tf_bias-vbp-28-units.md). Same W/L (1.5), so the same density: ~2.7 uA a
* unit, moderate inversion, Vdsat ~0.1 V: saturated at the pin's 0.25..0.39 V; drains on the pin, gates VBI
XI IREF VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=9 L=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* regulator XRFB (loop node VBI, its first node): common-gate nfet, 2 units of W/L = 0.55/0.5,
* each at the copy cascodes' current density (2.4 uA per um) with the ~1.3..1.9 uA of one bias
* branch; from VBI down to the pin; the pin rising cuts its current and VBI rises: the input devices then sink
* IREF + 2 IB with the pin at VRG - Vgs. Two units (with XRP1 and XRP2 doubled): 2 IB slews VBI
* upward twice as fast, and the pin's pole (0.5 pF of the bench against 1/gm of XRFB, ~60 uS) moves
* up with the faster VBI pole (~9 pF of the 20 input and copy gates, 1/gds), so the margin stays (doc/design-mirrors.md)
XRFB VBI VRG IREF VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* the regulator's bias: a kit high-resistance poly resistor (W/L = 0.35/500, ~0.47 MOhm) from
* VDDA into a stacked nfet diode: XRD (the same device as a unit of XRFB, same current: same Vgs) on XRS
* (W/L = 0.5/8 with its gate on VRG, triode: V(nrs) 0.25 V ss_cold .. 0.39 V ff_hot). VRG = V(nrs) + Vgs(unit).
* I ~ (VDDA - 1.05 V)/0.47 MOhm: 1.3..1.9 uA over supply and corners; only the pin's voltage and
* the loop's gm depend on it
XRB VDDA VRG VSSA sky130_fd_pr__res_high_po w=0.35 l=500
XRD VRG VRG nrs VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRS nrs VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* its copy (same stack, gates VRG) pulls the same current from the PMOS diode XRP; XRP's two copies
* (XRP1, 2 units) gives 2 IB into VBI (through XRFB into the input devices), the other (XRP2, 8
* units) takes the 4 x 2 IB of the 4:1 copy back from pbd (the copy side below), so the VBP diode
* carries 4 IREF alone. Long PMOS (W/L = 2/8, area 16 um2 a unit, sigma ~1 %: ~0.2 uA of the copy's
* 12 uA of IB, 0.6 % of 4 IREF) in saturation at Vsd 0.9..1.2 V
XRD2 nrp VRG nrs2 VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XRS2 nrs2 VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP nrp nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1 VBI nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2): 2 IB
XRP2 pbd nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8): takes back the 4 x 2 IB that the 4x copy XIO carries
* NMOS copy 4:1 of the input devices into the VBP diode: 4 (IREF + 2 IB), less the 8 IB of XRP2, so
* the diode carries 4 IREF = 32 uA (28 units at 8/7 uA: four times the area of 7 units halves VBP's share
* of the common gain error, design review R9, doc/notes/threshold-mismatch-budget.md).
* Cascodes (the 1/0.5 unit, gate VRG, ~2.7 uA a unit, near the density of XRFB) hold the copy's drains at the pin's
* voltage (same unit, same gate)
XIO nio VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=9 L=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=16 mult=16 $ 16 units as one kit instance (m = mult = 16): 4x the input units (9/6), same density
XIOC pbd VRG nio VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 units as one kit instance (m = mult = 16): the copy's cascodes, same density
* VBP diode: 28 cascoded PMOS units (W/L = 1/2, the pedestal/trim unit) at IREF/7 = 8/7 uA each,
* with cascodes (1/0.5, gate VCP); wide-swing diode (gates on the cascode drain pbd) so that its
* drains sit at the pedestal and trim units' drain voltage. 28 units at 4 IREF (not 32): every PMOS unit on VBP
* then carries 8/7 uA, the trim step (reach 3.5 x 8/7 uA = 1.0 LSB), and every current made of
* these units stays a whole count: pedestal 7 (8 uA), boost 21 and 84 (24 and 96 uA), VBN feed
* 112 (128 uA), VBC feed 7 (8 uA), VCN feed 14 (16 uA), trim sink 3.5 x 8/7 = 4 uA = two ladder units
XPB pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28 $ 28 units as one kit instance (m = mult = 28): 4 IREF / 28 = 8/7 uA a unit
XPBC pbd VCP pb VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28 $ 28 unit cascodes as one kit instance (m = mult = 28)
Rvbp pbd VBP sky130_fd_pr__res_generic_m1 w=0.5 l=2
* 16x scaled copy of IREF: 112 cascoded 8/7 uA PMOS units feed the VBN diode (112 x 8/7 = 128 uA)
XPF pf VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=112 mult=112 $ 112 units as one kit instance (m = mult = 112)
XPFC nbd VCP pf VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=112 mult=112 $ 112 units as one kit instance (m = mult = 112)
* VBN diode: 64 reference units (W/L = 1/2 at 2 uA) under 64 unit cascodes (1/0.5,
* gate VCN), so its drains sit at the ladder units' drain voltage; area 128 um2 gives
* sigma(VBN) ~0.3 mV, shared by every reference. Gate VBN on the cascode drain nbd.
XB nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units as one kit instance (m = mult = 64)
XBC nbd VCN nb VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 units as one kit instance (m = mult = 64)
Rvbn nbd VBN sky130_fd_pr__res_generic_m1 w=0.5 l=2
* VCN: 14 NMOS diodes W/L = 0.5/16, one 8/7 uA unit each (16 uA): VCN ~ Vgs(unit cascode) + ~0.25 V,
* so every NMOS mirror device under a VCN cascode keeps Vds ~0.33..0.38 V (> Vdsat ~0.1 V).
* 14 units, not 1: VCN carries ~1.8 pF (its MIM, ~380 cascode gates); one unit's ~4 uS settles it
* in ~0.5 us, 7 units in ~70 ns, 14 units (~60 uS) in ~30 ns, which the start-up needs at ss_cold
* (doc/notes/tf_bias-power-up-dead-state.md, attempt 2); the kick of the ladder cascodes on VCN is
* then 14x shorter for the same charge
XVCN VCN VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14 $ 14 diodes as one kit instance (m = mult = 14): 8/7 uA each
XPN0 pn0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ 14 units as one kit instance (m = mult = 14): 16 uA
XPNC0 VCN VCP pn0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ 14 unit cascodes as one kit instance (m = mult = 14)
* VCP generator: a level-shifted PMOS diode. VCP must sit near VSSA at ss_cold (0.0..0.05 V: the
* branch mirror devices keep only ~35 mV over Vdsat there), so a sink on VCP itself would be in
* triode (a ladder unit carries 66 % of its current at 80 mV) and the diode's current would not be
* the design value. Instead XVCP's drain is VCPD, one nfet Vgs above VCP, where 4 cascoded ladder
* units (exact copies of tf_refunit) sink 4 x 2 uA = 8 uA, and the follower XVF drives VCP from VCPD:
* XVCP carries the sinks' 8 uA by KCL whatever the loop gain.
* XVCP: 8 units of W/L = 1/11.5 at 1 uA each, sized for VCP ~0.01 V at ss_cold (the loop still
* regulates there), ~0.24 V at tt and ~0.50 V at ff_hot (branch mirror devices keep ~90..130 mV over
* Vdsat at all three); L = 11.5: a long device's Vsg tracks the short cascodes' need over corners
* (VCP ss..ff 0.49 V, the need 0.49 V); area 92 um2, sigma ~0.3 %; saturated (Vsd 0.6..1.0 V)
XVCP VCPD VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=11.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8): 1 uA each
* XVCP's sink: 4 ladder units on VBN under 4 unit cascodes on VCN, as tf_refunit (same W, L, density,
* drain voltage 0.8..1.35 V as the slices' X): 8 uA by unit count; area 8 um2: sigma ~1.2 %
XNPC VCPD VCN npc VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 unit cascodes as one kit instance (m = mult = 4)
XNP npc VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 ladder units as one kit instance (m = mult = 4): 2 uA each
* follower XVF (W/L = 4/0.5, moderate inversion at 11..24 uA, Vgs ~0.75 V): VCP's driver, 1/gm
* ~4 kOhm instead of a 1 uA diode's ~100 kOhm, so the cascodes' kicks on VCP settle in ~10 ns;
* its bias XNF: 12 ladder units on VBN (24 uA; uncascoded, in triode with VCP near 0 at ss_cold,
* where it carries ~11 uA: its current sets only XVF's Vgs). Not an output current
XVF VDDA VCPD VCP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF VCP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 12 ladder units as one kit instance (m = mult = 12): 2 uA each
* the loop VCP -> XVCP -> VCPD -> XVF -> VCP (loop node VCPD, XVCP's first node; stability bench):
* VCPD is the dominant pole, its MIM to VDDA (20 x 20 um, ~0.8 pF) against XVCP's ~20 uS puts the
* unity gain at ~4 MHz, below the VCP pole (XVF's gm against ~3 pF of cascode gates):
* phase margin ~62..85 deg (tf_bias alone with lumped loads, doc/notes/tf_bias-power-up-dead-state.md)
XCD VDDA VCPD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* no MIM on VCP itself any more: the follower holds it (the old 1.8 pF slowed the loop's second pole)
* decoupling of VCN to VSSA (~0.4 pF), against the kicks of the ladder cascodes' Cgs
XCVCN VCN VSSA sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* --- start-up. The chain is a self-biased loop (VCP's generator needs VBN, VBN needs the PMOS units,
* whose cascodes need VCP): with every node at 0 V and the supply ramped, VCPD and VCP ride up with
* VDDA and every current stays zero. Node su is pulled up by a kit poly resistor (XSR, like XRB),
* so it follows VDDA from the first volt; it is pulled down by the sensing stack XSN-XSN2, which
* conducts only once VBN and VCN both carry current. While su is high:
*  - XSU pulls VCP down and XSDD-XSD hold VCPD one diode Vgs up (~0.6 V, near its level at ss_cold),
*    so XVF is off and every PMOS cascode is on
*  - XSB draws ~12 uA from the VBP diode's node, so VBP leaves VDDA within ~0.1 us
*  - XSC lifts VCN by a follower to ~VDDA - 0.8 V, so the VBN diode's cascodes conduct
*  - XSW (low-Vt) ties the pin to VBI: the input devices are a diode that IREF charges directly,
*    with the pin at VBI instead of rising to volts against the bench's 10 MOhm while VBI is low;
*    XSPI-XSSI add a small current (~1..4 uA) into that diode so that VBI leads the ramp
* Once VBN and VCN carry a good part of their currents the stack out-sinks XSR, su falls to ~0.05..0.1 V
* and every device above is off (Vgs ~50..100 mV, below threshold; XSW and XSSI have Vgs < 0). In
* operation the start-up draws XSR's ~VDDA/R (2.7..4.4 uA) through the stack to VSSA.
XSR VDDA su VSSA sky130_fd_pr__res_high_po w=0.35 l=500
* sensing stack: 4 VBN units (W/L = 1/2) over 4 units with gate VCN (W/L = 1/2): ~25 kOhm on, so
* su sits at 50..100 mV in operation; VBN alone is no sensor (with VCN low, XPF pulls VBN to VDDA
* with no current)
XSN su VBN sn VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XSN2 sn VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* XSU (W/L = 1/1): 10..50 uA with su high, holds VCP near VSSA against XVF's leftover current
XSU VCP su VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSDD (diode W/L = 8/1) over switch XSD (W/L = 2/0.5): sinks XVCP's and the MIM's current with su
* high; holds VCPD at ~0.6 V, not at VSSA, so that at ss_cold (VCPD ~0.8 V in operation) the loop
* resumes from near its level: pulled to VSSA, VCPD took ~0.3 us to recover there
XSDD VCPD VCPD sdd VSSA sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD sdd su VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XSB (W/L = 1/2): ~12 uA from pbd with su high, a third of the 28-unit diode's 32 uA. Not scaled with
* the diode: four times XSB tripped the sensing stack before VBI was up, and su let go twice
* (doc/notes/tf_bias-vbp-28-units.md)
XSB pbd su VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSC (W/L = 1/1 follower from VDDA): ~2 uA into VCN with su high, lifting it to ~VDDA - 0.8 V
XSC VDDA su VCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSW (low-Vt nfet W/L = 16/0.5): ties the pin to VBI with su high (Vgs ~0.6 V at ss_cold, 1.3 V)
XSW IREF su VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* XSPI (4 pfets W/L = 0.42/3 as one kit instance, gate VSSA, ~1..4 uA while VDDA ramps) through
* switch XSSI (low-Vt nfet W/L = 4/0.5, gate su) into VBI. 4 units, not 1, and a low-Vt switch:
* VBI now carries the 4:1 copy's gates (~9 pF); with 1 unit and a W/L = 1/0.5 nfet switch (Vgs
* ~0.6 V, near its threshold at ss_cold) VBI stood ~25 mV low when su let go at ss_cold, 100 C,
* and the bench read +7 to +18 % at 1.2 us (doc/notes/tf_bias-vbp-28-units.md). In operation
* XSSI has Vgs = su - VBI ~ -0.5 V (off) and spi sits at VDDA: no current
XSPI spi VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XSSI spi su VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XSNR (W/L = 0.42/4, ~1..2 uA with su high): pulls the regulator's PMOS diode node nrp down.
* nrp carries the gates of XRP, XRP1 and XRP2 (11 units, ~1.5 pF) and rides up with VDDA; charged by IB
* alone it came down only ~1 us after the ramp began, so the regulator had no upward slew (2 IB)
* while IREF was still ramping, and at 100 C the pin ran up to ~1 V after the start-up let go
XSNR nrp su VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XDCL (low-Vt nfet W/L = 8/1, gate VRG, source VCPD): holds VCPD above ~0.6..0.7 V after the
* start-up lets go while VDDA is still ramping (XVCP, with VCP at VSSA, then gives less than the
* sinks' 8 uA and VCPD fell to ~0.3 V, recovering at ~1.3 V/us at ss); in operation VCPD is
* 0.68..1.3 V, above the clamp, and XDCL is off (DC leak <= 1 nA at ss_cold 100 C, 0.013 % of XVCP's 8 uA)
XDCL VDDA VRG VCPD VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XCL (low-Vt nfet diode W/L = 1/1, pin to VBI): if the regulator falls behind while su is low, the
* pin stops ~0.5 V above VBI and IREF's excess charges VBI; in operation the pin is 0.26..0.31 V
* below VBI and XCL is off (Vgs = 0 to the pin)
XCL IREF IREF VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBC: two NMOS diodes W/L = 1/1 at 4 uA each (the comparator bias device's size and density),
* fed by 7 cascoded 8/7 uA PMOS units (8 uA): the same VBC as one diode at 4 uA, in whole units
XVBC0 VBC VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 diodes as one kit instance (m = mult = 2): 4 uA each
XPV pv VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units as one kit instance (m = mult = 7): 8 uA
XPVC VBC VCP pv VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 unit cascodes as one kit instance (m = mult = 7)
.ends tf_bias
