* tf_cmp: current comparator of one tatflash slice (third cut; docs: doc/design-comparator.md,
* doc/notes/tf_cmp-second-state-and-cold-bias.md).
* Ports: VDDA VSSA X VBC V. V = 1 (VDDA) when the net current into X is positive.
* Structure:
* - Bias: VBC (the 4 uA nfet W/L = 1/1 diode in tf_bias) is copied into a pfet diode, VPL. Every
*   current in the cell is a number of 4 uA units on VPL or VBC: no idle current depends on
*   VDDA - X_trip, so stage 1 keeps its 12 uA at ss, 1.62 V, -10 C.
* - Stage 1: nfet common source XMN1 (gate X) under a pull-up of three 4 uA pfet units. At zero
*   net current X = A = V*, the Vgs of XMN1 at 12 uA (0.73 V tt, 0.79 V ss_cold, 0.67 V ff_hot).
* - Feedback XMFB: a kit poly resistor (res_high_po, ~51 kohm) from X to A. Its strength does not
*   depend on the supply or on X, and it can carry at most the 12 uA of the pull-up into X: no
*   gate to pin at VDDA, no saturation at a few uA (the dead zone of the second cut).
* - Clamps of X, gates at fixed replica biases, no feedback through them:
*   XMCN (nfet follower from VDDA, gate VGN) sources current into X when X falls below the trip.
*   VGN = Vgs of a 16-unit replica of XMCN at 4 uA on top of NS, the Vgs of 8 units of XMN1 at
*   4 uA (1/6 of XMN1's density: NS sits ~0.12 V below V*). XMCN (4 units) then carries 1 uA at
*   X = NS and a few tens of nA at the trip.
*   XMCP (pfet follower to VSSA, gate VGP) sinks current from X above the trip. VGP = PT - Vsg of
*   a 16-unit replica of XMCP at 4 uA, where PT = V* (one XMN1 unit at 4 uA, XMN1's density)
*   plus ~4 uA through a 25 kohm poly resistor: XMCP carries 1 uA at X = PT, ~0.13 V above V*.
*   The clamps hold X within about -0.3 / +0.4 V of the trip at +-58 uA. Their currents are
*   monotone in X and set by fixed gates, so X has one DC solution at every input current: the
*   state with X at 0 V (an A-driven follower starved by the feedback) cannot form.
* - Stage 2: XMN2 (two XMN1 units) under two 4 uA pfet units: XMN1's density, so its switching
*   point is V*, A's value at zero current (systematic offset ~0).
* - Two plain inverters to full CMOS levels; V drives a sky130_fd_sc_hd__dfrtp_1 D pin + 10 fF.
* Inversions X -> A -> S2 -> Q0 -> V: four, so V follows X (high for positive net current).
* Every unit with m = mult keeps the unit's W and L (units that add at all four terminals).
.subckt tf_cmp VDDA VSSA X VBC V
* bias replica: VBC's 4 uA into the pfet diode VPL, the gate of every pfet unit
XMRN VPL VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the VBC diode: copies its 4 uA
XMRP VPL VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the 4 uA pfet unit; L=0.5 (mirror rule L >= 0.45)
* stage 1: common source on X, 12 uA pull-up
XMPL1 A VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 x 4 uA units: stage 1's idle current, also the most that XMFB can source into X
XMN1 A X VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input: 3 units at 4 uA each (moderate inversion, gm ~0.2 mS); its Vgs is the trip V*; short L for gm per capacitance
* feedback from A to X (the stability bench breaks every XMFB* device at its first node, X)
XMFB X A VSSA sky130_fd_pr__res_high_po w=0.35 l=54 $ ~51 kohm: A moves ~0.1 V for 2 uA (stage 2 needs ~0.05 V), A stays inside 0.05..1.2 V up to the 12 uA limit; poly: strength independent of VDDA and X
* N clamp and its replica bias
XMPN VGN VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA into the N clamp's replica stack
XMCNR VGN VGN NS VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XMCN, 16 units at 0.25 uA each: XMCN (4 units) carries 1 uA at X = NS
XMN1R NS NS VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 XMN1 units at 0.5 uA each (1/8 of XMN1's density): NS ~0.12 V below V*, the clamp's onset
XMCN VDDA VGN X VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N clamp, 4 units: ~46 uA into X with X ~0.3 V below the trip (the rest of -58 uA comes through XMFB)
* P clamp and its replica bias
XMPP PT VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA into PT: 4 uA for the shift resistor and XMN1P, 4 uA for the clamp replica
XRPS PT PR VSSA sky130_fd_pr__res_high_po w=0.35 l=27 $ ~26 kohm at ~4 uA: PT ~0.1-0.13 V above V*, the P clamp's onset
XMN1P PR PR VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one XMN1 unit at ~4 uA: XMN1's density, PR = V*
XMCPR VGP VGP PT VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XMCP, 16 units at 0.25 uA: XMCP (4 units) carries 1 uA at X = PT
XMNP VGP VBC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA sink of the replica (VGP is only 0.09-0.3 V: partly triode at ss_cold, which moves the onset up a little)
XMCP VSSA VGP X VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P clamp, 4 units: sinks ~40 uA from X with X ~0.35 V above the trip (XMFB takes the rest)
* stage 2: copy of stage 1 at 2/3 (8 uA): switching point = V*
XMPL2 S2 VPL VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 x 4 uA units
XMN2 S2 A VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 XMN1 units at 4 uA each: same density, same switching point as stage 1
* stages 3 and 4: plain inverters to full CMOS levels
XMPO0 Q0 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on S2; L=0.5 (not 0.3) cuts the crowbar current at the trip point: the cell draws 39.1 uA there at ff, -10 C (42.3 at L=0.3), for ~0.2 ns
XMNO0 Q0 S2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 as XMPO0: crowbar current at the trip point
XMPO1 V Q0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up: dfrtp_1 D pin + 10 fF in about 0.3 ns
XMNO1 V Q0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output pull-down
.ends tf_cmp
