* tf_split: input splitter head of tatflash.
* Ports: VDDA VSSA IIN VBP VCP VCN VGP.
* IIN + 8 uA (pedestal) into a cascoded NMOS diode; NMOS output at 1:N (N = 4) into the cascoded
* PMOS diode whose gate VGP drives the 15 branches (tf_branch, ratio 1/N). Both NMOS drains sit
* under equal cascodes at equal density, so they are at equal voltage (wide-swing style, gate VCH,
* a local bias below VCN; the VCN pin is kept for the fixed port order and is not used here);
* the PMOS diode is N copies of the branch, also under cascodes (gate VCP): drains matched too.
* Speed: a boost current IB = 24 uA (21 units of 8/7 uA) joins the diode's current below its cascodes (node nd), and
* N x IB = 96 uA (84 units) joins the output's current below its cascodes (node no): both NMOS mirror devices run
* IB higher (more gm at the input node at the low thresholds, a higher floor for the 60 -> 0 uA
* step) while the cascodes, and so the PMOS diode and branches, carry exactly N (IIN + 8 uA) and
* IIN + 8 uA. Boost units are the pedestal's unit (cascoded, from VBP/VCP): matched, no loop.
* Headroom (review R17, doc/notes/tf_split-head-headroom.md): the output cascode's drain is VGP
* (~0.31 V at ss_cold, 1.62 V, 66 uA), the diode cascode's was IIN (~0.8 V); near its Vdsat the
* output cascode needs more Vgs, so no sat below nd. A second diode-side cascode XNDC2 (gate VCH2)
* now holds the diode cascode's drain nA at ~0.38..0.46 V, near VGP at the top of the range, so
* both cascodes see about the same Vds and nd = no within ~2 mV; VCH is lowered (7 diodes) so the
* output cascode keeps VGP - V(no) >= Vdsat + 70 mV there. nA and VCH2 are static or internal
* nodes: IIN and VGP carry the same devices as before.
.subckt tf_split VDDA VSSA IIN VBP VCP VCN VGP
* pedestal: 7 cascoded PMOS units of 8/7 uA (the trim unit) = 8 uA, one kit instance each side (m = mult = 7), into IIN
XPP pp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units as one kit instance (m = mult = 7): 7 x 8/7 = 8 uA
XPC IIN VCP pp VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 unit cascodes as one kit instance (m = mult = 7)
* NMOS diode: 2 units W/L = 6/0.5 at (IIN + 8 uA + IB)/2 = 16..49 uA each (Vov ~0.15 V at the top,
* saturated at Vds ~0.2 V; gm/ID ~15/V at the lowest threshold); gate = IIN (wide-swing diode).
* Node IIN's load: the bench's 200 fF plus 2 + 2N unit gates (~0.25 pF), against 1/gm ~2.5 kOhm
XND nd IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* its cascodes: W/L = 16/0.5 a unit (weak inversion: small Vgs keeps nd >= ~0.15 V), gate VCH;
* drain nA (not IIN), so that its Vds is near the output cascode's
XNDC nA VCH nd VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* second diode-side cascode: the same unit (2 x 16/0.5, the same IIN + 8 uA), gate VCH2; it drops
* V(IIN) ~0.8 V to nA = VCH2 - Vgs ~0.38 V (ss_cold) .. 0.46 V (ff_hot) at the top. Its drain on IIN
* replaces XNDC's drain there (same junction), so node IIN's load is unchanged
XNDC2 IIN VCH2 nA VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* NMOS output: 2N = 8 units like the diode's (ratio 1:N), cascoded the same way
XNO no IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
XNOC VGP VCH no VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
* boost: IB = 21 x 8/7 = 24 uA into nd, N x IB = 84 x 8/7 = 96 uA into no (cascoded units, one kit instance each side; their drains
* sit at nd = no ~0.2..0.3 V; sigma of the unbalance referred to a branch ~0.15 uA, 2.5 % a unit).
* Runs at tt: IB = 0 / 8 / 16 uA gave 8.3 / 5.9 / 5.1 ns for the slice-0 step 4 -> 0 uA; 24 uA
* was kept for ff_hot (5.7 -> 5.2 ns there)
XBD bd VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ 21 units as one kit instance (m = mult = 21): 24 uA
XBDC nd VCP bd VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ 21 unit cascodes as one kit instance (m = mult = 21)
XBO bo VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84 mult=84 $ 84 units as one kit instance (m = mult = 84): 96 uA
XBOC no VCP bo VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84 mult=84 $ 84 unit cascodes as one kit instance (m = mult = 84)
* PMOS diode: N = 4 copies of the branch's devices; gate VGP = drain of the cascodes
XPD pdd VGP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XPDC VGP VCP pdd VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* local cascode bias VCH for the head: 4 cascoded 8/7 uA PMOS units (4.6 uA) into 7 NMOS diodes
* W/L = 1/20 (0.65 uA each: VCH ~0.92 V at ss_cold, 0.89 V tt, 0.87 V ff_hot); 4.6 uA and a
* decoupling capacitor because the 10 head cascodes' Cgs kick it. The output cascode's drain is
* VGP, ~0.31 V at ss_cold, 1.62 V, IIN = 66 uA (PMOS diode Vsg ~1.3 V), so the head sits low:
* no ~0.15 V there. 5 diodes (no ~0.20 V) left VGP - V(no) only 19 mV over the cascode's Vdsat;
* 7 leave 70 mV, and the head devices sit near triode at matched drains (nd = no, XNDC2)
XPH ph VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XPHC VCH VCP ph VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XNH VCH VCH VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 diodes as one kit instance (m = mult = 7): sets VCH, so V(no)
* VCH decoupling to VSSA: kit MIM 25 x 25 um (~1.3 pF)
XCVCH VCH VSSA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
* VCH2 for XNDC2: 7 cascoded 8/7 uA units (8 uA) into 4 diodes W/L = 1/20 (2 uA each: VCH2 ~1.18 V
* at ss_cold and tt, 1.20 V at ff_hot). Scratch DC runs: 3 diodes at 1.5 uA or 2 at 2.3 uA put nA
* higher (branch error -0.38 / -0.50 uA at ss_cold, +0.54 / +0.40 uA at ff_hot, 60 uA); 4 at
* 2 uA centre it (-0.42 / +0.50 uA). VCH2 is referred to VSSA and VGP to VDDA: the residual is
* that spread over the supply
XPH2 ph2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 units as one kit instance (m = mult = 7): 8 uA
XPHC2 VCH2 VCP ph2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 unit cascodes as one kit instance (m = mult = 7)
XNH2 VCH2 VCH2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 diodes as one kit instance (m = mult = 4): sets VCH2, so V(nA)
* VCH2 decoupling to VSSA (XNDC2's Cgs kicks it): kit MIM 15 x 15 um (~0.45 pF)
XCVCH2 VCH2 VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
.ends tf_split
