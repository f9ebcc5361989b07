* tf_bias: bias generator of tatflash
.subckt tf_bias VDDA VSSA IREF VBN VBP VCN VCP VBC
* ports, structure and the reasons for the sizes: doc/design-bias.md
* regulated input: IREF into the input devices, the pin held at V(nrs)
XI IREF VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=9 L=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4 mult=4 $ input devices 4 x 9/6: area for matching; 9/6 not 12/8, less gate charge at power-up
XRFB VBI VRG IREF VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=2 mult=2 $ regulator, 2 units at the copy cascodes' density: 2 IB slews VBI up
* the regulator's bias
XRB VDDA VRG VSSA sky130_fd_pr__res_high_po w=0.35 l=500 $ ~0.47 MOhm: the regulator's bias 1.3..1.9 uA from VDDA
XRD VRG VRG nrs VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ same unit as XRFB at the same current: same Vgs
XRS nrs VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long triode device: sets the pin at 0.25..0.39 V
* the regulator's bias copies: 2 IB into VBI, 8 IB back from pbd
XRD2 nrp VRG nrs2 VSSA sky130_fd_pr__nfet_01v8 W=0.55 L=0.5 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ copy of XRD: the same bias current
XRS2 nrs2 VRG VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XRS
XRP nrp nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode of the bias copy; 2/8 long for matching
XRP1 VBI nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ 2 units: 2 IB into VBI
XRP2 pbd nrp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 units: takes back the 4 x 2 IB that the 4:1 copy XIO carries
* NMOS copy 4:1 into the VBP diode
XIO nio VBI VSSA VSSA sky130_fd_pr__nfet_01v8 W=9 L=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=16 mult=16 $ 16 input units: the 4:1 copy at the input's density
XIOC pbd VRG nio VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 unit cascodes on VRG: the copy's drains at the pin's voltage
* VBP diode
XPB pb VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28 $ 28 units at 4 IREF: 8/7 uA a unit (the trim step); area halves VBP's gain error
XPBC pbd VCP pb VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28 $ unit cascodes, one a unit: the diode's drains at the units' drain voltage
Rvbp pbd VBP sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ metal link: the wide-swing diode's connection, cascode drain pbd to the gates VBP
* VBN feed: 16 x IREF
XPF pf VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=112 mult=112 $ 112 units = 128 uA into the VBN diode (16 IREF)
XPFC nbd VCP pf VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=112 mult=112 $ unit cascodes, one a unit
* VBN diode
XB nb VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 ladder units at 2 uA: area 128 um2, sigma(VBN) ~0.3 mV
XBC nbd VCN nb VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64 $ 64 unit cascodes on VCN: drains at the ladder units' voltage
Rvbn nbd VBN sky130_fd_pr__res_generic_m1 w=0.5 l=2 $ metal link: the wide-swing diode's connection, cascode drain nbd to the gates VBN
* VCN
XVCN VCN VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14 mult=14 $ 14 long diodes at 8/7 uA: VCN settles in ~30 ns at ss_cold
XPN0 pn0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ 14 units = 16 uA into the VCN diodes
XPNC0 VCN VCP pn0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ unit cascodes, one a unit
* VCP generator: a level-shifted PMOS diode and its follower
XVCP VCPD VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=11.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 long units (1/11.5): Vsg tracks the cascodes' need over corners
XNPC VCPD VCN npc VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 unit cascodes, as tf_refunit
XNP npc VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 ladder units = 8 uA: XVCP's current by unit count
XVF VDDA VCPD VCP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower 4/0.5: VCP driven at ~4 kOhm, cascode kicks settle in ~10 ns
XNF VCP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 12 ladder units: XVF's bias only
XCD VDDA VCPD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ ~0.8 pF: VCPD is the loop's dominant pole (phase margin 62..85 deg)
* decoupling
XCVCN VCN VSSA sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 $ ~0.4 pF: holds VCN against the ladder cascodes' kick
* start-up: su high until VBN and VCN carry current
XSR VDDA su VSSA sky130_fd_pr__res_high_po w=0.35 l=500 $ ~0.47 MOhm pull-up of su: follows VDDA from the first volt, 2.7..4.4 uA in operation
XSN su VBN sn VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 VBN units: senses VBN
XSN2 sn VCN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units on VCN: senses VCN (VBN alone is no sensor)
XSU VCP su VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1: 10..50 uA holds VCP down while su is high
XSDD VCPD VCPD sdd VSSA sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode 8/1: holds VCPD ~0.6 V, near its level, while su is high
XSD sdd su VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch 2/0.5
XSB pbd su VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2: ~12 uA from pbd, a third of the diode's; larger tripped the sensor early
XSC VDDA su VCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1 follower: ~2 uA lifts VCN while su is high
XSW IREF su VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-Vt 16/0.5: ties the pin to VBI while su is high (Vgs ~0.6 V at ss_cold)
XSPI spi VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ 4 long pfets: ~1..4 uA lead current into VBI while VDDA ramps
XSSI spi su VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt switch 4/0.5: on near threshold at ss_cold
XSNR nrp su VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/4: ~1..2 uA pulls nrp down during the ramp
XDCL VDDA VRG VCPD VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low-Vt 8/1 clamp: VCPD above ~0.6 V while VDDA ramps; off in operation
XCL IREF IREF VBI VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt diode 1/1: the pin stops ~0.5 V above VBI if the regulator lags
* VBC: the comparators' bias
XVBC0 VBC VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 2 diodes 3/3 at 4 uA: the comparators' XMRN size and density; area for their idle currents' match
XPV pv VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units = 8 uA into the VBC diodes; the VBP unit itself (a 2/4 unit at the same W/L carried 30 % less)
XPVC VBC VCP pv VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ unit cascodes, one a unit
.ends tf_bias
