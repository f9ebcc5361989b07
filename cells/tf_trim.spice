* tf_trim: 3-bit trim DAC of one tatflash slice
.subckt tf_trim VDDA VSSA X VBP VCP VBN VCN T2 T1 T0
* ports, structure and the reasons for the sizes: doc/design-trim.md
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
* bit 2: 4 x Iu into S2, steered to X (T2 = 1) or to DUMP (T2 = 0)
XMU2 C2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units of Iu as one kit instance (m = mult = 4): copies of the W=1 L=2 VBP diode unit, mismatch scaled by the kit as for separate units
XMC2 S2 VCP C2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 unit cascodes on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX2 X TB2 S2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD2 DUMP TD2 S2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* bit 1: 2 x Iu into S1, steered to X (T1 = 1) or to DUMP (T1 = 0)
XMU1 C1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units of Iu as one kit instance (m = mult = 2): copies of the W=1 L=2 VBP diode unit, mismatch scaled by the kit as for separate units
XMC1 S1 VCP C1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 unit cascodes on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX1 X TB1 S1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD1 DUMP TD1 S1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* bit 0: 1 x Iu into S0, steered to X (T0 = 1) or to DUMP (T0 = 0)
XMU0 C0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of Iu: copy of the W=1 L=2 VBP diode unit
XMC0 S0 VCP C0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on VCP: unit drain held at the bias diode's voltage whatever X is
XMSX0 X TB0 S0 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to X: minimum size keeps capacitance and injected charge on X small
XMSD0 DUMP TD0 S0 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to DUMP: same size as the X switch
* fixed sink 3.5 x Iu = 4 uA: two ladder units
XMK K VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 ladder units (2 uA each) as one kit instance (m = mult = 2): copies of the W=1 L=2 VBN diode unit
XMKC X VCN K VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ their cascodes on VCN (m = mult = 2), as in the reference units
* DUMP holder: a self-biased inverter at about X's voltage
XMHP DUMP DUMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holder pfet W=1 L=2: keeps DUMP up when nothing is dumped; own current 0 to 2.7 uA over corners
XMHN DUMP DUMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holder nfet: sinks up to 8 uA (DUMP 0.59..0.97 V over codes and corners, X held at 0.9 V)
.ends tf_trim
