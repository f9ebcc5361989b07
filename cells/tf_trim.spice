* tf_trim: 3-bit offset-binary trim DAC of one tatflash slice.
* Ports: VDDA VSSA X VBP VCP VBN VCN T2 T1 T0 (T pins are CMOS levels 0/VDDA).
* Net current into X = (c - 3.5) x 1 uA, c = 4*T2 + 2*T1 + T0: a higher code lowers the threshold.
* Binary PMOS sources (4/2/1 cascoded 1 uA units, each bit one kit instance with m = mult, each a pfet W=1 L=2 on VBP under its own pfet
* W=1 L=0.5 cascode on VCP) are steered by a pair of pfet switches either into X or into DUMP; a
* fixed 3.5 uA sink (2 + 1 + 0.5 uA nfet units on VBN under W=1 L=0.5 cascodes on VCN) pulls from X.
* DUMP is held near X's voltage by a self-biased inverter, so a unit sees about the same drain
* voltage whether steered or dumped and the switch-over glitch stays small.
.subckt tf_trim VDDA VSSA X VBP VCP VBN VCN T2 T1 T0
* local drivers: TB<b> = not T<b> drives the X switch, TD<b> = T<b> again drives the dump switch
XMIP2 TB2 T2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ driver inverter, minimum length, 2x the nfet width for even edges
XMIN2 TB2 T2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver inverter, minimum size; no static current
XMDP2 TD2 TB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter for the dump gate
XMDN2 TD2 TB2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter, minimum size
XMIP1 TB1 T1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ driver inverter, minimum length, 2x the nfet width for even edges
XMIN1 TB1 T1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver inverter, minimum size; no static current
XMDP1 TD1 TB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter for the dump gate
XMDN1 TD1 TB1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter, minimum size
XMIP0 TB0 T0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ driver inverter, minimum length, 2x the nfet width for even edges
XMIN0 TB0 T0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ driver inverter, minimum size; no static current
XMDP0 TD0 TB0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter for the dump gate
XMDN0 TD0 TB0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second inverter, minimum size
* bit 2: 4 x 1 uA into S2, steered to X (T2 = 1) or to DUMP (T2 = 0)
XMU2 C2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 x 1 uA units as one kit instance (m = mult = 4): copy of the W=1 L=2 bias pfet on VBP, mismatch scaled by the kit as for separate units
XMC2 S2 VCP C2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 unit cascodes on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX2 X TB2 S2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD2 DUMP TD2 S2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* bit 1: 2 x 1 uA into S1, steered to X (T1 = 1) or to DUMP (T1 = 0)
XMU1 C1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 x 1 uA units as one kit instance (m = mult = 2): copy of the W=1 L=2 bias pfet on VBP, mismatch scaled by the kit as for separate units
XMC1 S1 VCP C1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 unit cascodes on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX1 X TB1 S1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD1 DUMP TD1 S1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* bit 0: 1 x 1 uA into S0, steered to X (T0 = 1) or to DUMP (T0 = 0)
XMU0 C0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA unit: copy of the W=1 L=2 bias pfet on VBP
XMC0 S0 VCP C0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX0 X TB0 S0 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD0 DUMP TD0 S0 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* fixed 3.5 uA sink = 2 + 1.5 uA: the 2 uA unit is the ladder's unit; the 1.5 uA device is the
* same width at the length that gives 1.5 uA on VBN (set by simulation at the three corners)
XMK2 K2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA unit, copy of the W=1 L=2 VBN diode
XMKC2 X VCN K2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on VCN, as in the reference units
XMK15 K15 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 uA: W=1 on VBN, L=2.7 puts the code 3/4 midpoint within +0.01 uA (tt) of zero
XMKC15 X VCN K15 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on VCN
* DUMP holder: a self-biased inverter (gates and drains on DUMP) sits at its switching point,
* about VDDA/2 like X, and sinks the dumped current (0 to 7 uA)
XMHP DUMP DUMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holder pfet W=1 L=2: keeps DUMP up when nothing is dumped; own current 0 to 2.7 uA over corners
XMHN DUMP DUMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holder nfet: sinks up to 7 uA
.ends tf_trim
