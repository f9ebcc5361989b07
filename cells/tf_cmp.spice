* tf_cmp: current comparator of one tatflash slice
.subckt tf_cmp VDDA VSSA X VBC V
* ports, structure (third cut) and the reasons for the sizes: doc/design-comparator.md
* bias replica: VBC's 4 uA into the pfet diode VPL, the gate of every pfet unit
XMRN VPL VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copies the VBC diode's 4 uA at its W/L; 3/3 (9 um2): the idle current's mismatch ~1.4 %
XMRP VPL VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the 4 uA pfet unit; 2/1 (not 1/0.5) for the units' matching: offset
* stage 1: common source on X, 20 uA pull-up
XMPL1 A VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 x 4 uA units: stage 1's idle current (20, not 12: A slews past XMN2's larger gate), and the most XMFB can source into X
XMN1 A X VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input: 5 units at 4 uA; W = 2, L = 0.3 for offset (<= 0.2 uA sigma); its Vgs is the trip V*
* feedback from A to X (the stability bench breaks every XMFB* device at its first node, X)
XMFB X A VSSA sky130_fd_pr__res_high_po w=0.35 l=54 $ ~51 kohm: A moves ~0.1 V for 2 uA, stays inside 0..1.4 V up to the 20 uA limit; poly: strength independent of VDDA and X
* N clamp and its replica bias
XMPN VGN VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 4 uA unit into the N clamp's replica stack
XMCNR VGN VGN NS VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XMCN, 16 units at 0.25 uA: XMCN (4 units) carries 1 uA at X = NS
XMN1R NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 XMN1 units at 0.5 uA (1/8 of XMN1's density): NS below V*, the clamp's onset
XMCN VDDA VGN X VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N clamp, 4 units: ~50 uA into X about 0.3 V below the trip
* P clamp and its replica bias
XMPP PT VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA into PT: 4 for the shift resistor and XMN1P, 4 for the clamp replica
XRPS PT PR VSSA sky130_fd_pr__res_high_po w=0.35 l=27 $ ~26 kohm at ~4 uA: PT ~0.1 V above V*, the P clamp's onset
XMN1P PR PR VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one XMN1 unit at ~4 uA: XMN1's density, PR = V*
XMCPR VGP VGP PT VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XMCP, 16 units at 0.25 uA: XMCP (4 units) carries 1 uA at X = PT
XMNP VGP VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 uA sink of the replica, a copy of the VBC diode (3/3: a 1/1 there carries 40 % less)
XMCP VSSA VGP X VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P clamp, 4 units: sinks ~40 uA from X about 0.4 V above the trip
* stage 2: stage 1 at 2/5 (8 uA): switching point = V*
XMPL2 S2 VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x 4 uA units; 2/1 for matching: its error / gm2 is offset
XMN2 S2 A VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 XMN1 units at 4 uA: XMN1's density and switching point; W = 2, L = 0.3 for offset
* stages 3 and 4: plain inverters to full CMOS levels
XMPO0 Q0 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on S2; L = 0.5 cuts the crowbar current at the trip point
XMNO0 Q0 S2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.5 as XMPO0: crowbar current at the trip point
XMPO1 V Q0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up: flip-flop D pin + 10 fF in about 0.3 ns
XMNO1 V Q0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output pull-down
.ends tf_cmp
