* tf_split: input splitter head of tatflash.
* Ports: VDDA VSSA IIN VBP VCP VCN VGP.
* IIN + 8 uA (pedestal) into a cascoded NMOS diode; NMOS output at 1:N (N = 4) into the cascoded
* PMOS diode whose gate VGP drives the 15 branches (tf_branch, ratio 1/N). Both NMOS drains sit
* under equal cascodes at equal density, so they are at equal voltage (wide-swing style, gate VCH,
* a local bias below VCN; the VCN pin is kept for the fixed port order and is not used here);
* the PMOS diode is N copies of the branch, also under cascodes (gate VCP): drains matched too.
* Speed: a boost current IB = 24 uA joins the diode's current below its cascodes (node nd), and
* N x IB = 96 uA joins the output's current below its cascodes (node no): both NMOS mirror devices run
* IB higher (more gm at the input node at the low thresholds, a higher floor for the 60 -> 0 uA
* step) while the cascodes, and so the PMOS diode and branches, carry exactly N (IIN + 8 uA) and
* IIN + 8 uA. Boost units are the pedestal's 1 uA unit (cascoded, from VBP/VCP): matched, no loop.
.subckt tf_split VDDA VSSA IIN VBP VCP VCN VGP
* pedestal: 8 cascoded 1 uA PMOS units (the trim unit), one kit instance each side (m = mult = 8), into IIN
XPP pp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
XPC IIN VCP pp VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
* NMOS diode: 2 units W/L = 6/0.5 at (IIN + 8 uA + IB)/2 = 16..49 uA each (Vov ~0.15 V at the top,
* saturated at Vds ~0.2 V; gm/ID ~15/V at the lowest threshold); gate = IIN (wide-swing diode).
* Node IIN's load: the bench's 200 fF plus 2 + 2N unit gates (~0.25 pF), against 1/gm ~2.5 kOhm
XND nd IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* its cascodes: W/L = 16/0.5 a unit (weak inversion: small Vgs keeps nd >= ~0.2 V), gate VCH
XNDC IIN VCH nd VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ 2 units as one kit instance (m = mult = 2)
* NMOS output: 2N = 8 units like the diode's (ratio 1:N), cascoded the same way
XNO no IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
XNOC VGP VCH no VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8 $ 8 units as one kit instance (m = mult = 8)
* boost: IB = 24 x 1 uA into nd, N x IB = 96 x 1 uA into no (cascoded 1 uA units, one kit instance each side; their drains
* sit at nd = no ~0.2..0.3 V; sigma of the unbalance referred to a branch ~0.15 uA, 2.5 % a unit).
* Runs at tt: IB = 0 / 8 / 16 uA gave 8.3 / 5.9 / 5.1 ns for the slice-0 step 4 -> 0 uA; 24 uA
* was kept for ff_hot (5.7 -> 5.2 ns there)
XBD bd VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24 $ 24 units as one kit instance (m = mult = 24)
XBDC nd VCP bd VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24 $ 24 units as one kit instance (m = mult = 24)
XBO bo VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 mult=96 $ 96 units as one kit instance (m = mult = 96)
XBOC no VCP bo VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=96 mult=96 $ 96 units as one kit instance (m = mult = 96)
* PMOS diode: N = 4 copies of the branch's devices; gate VGP = drain of the cascodes
XPD pdd VGP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XPDC VGP VCP pdd VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* local cascode bias VCH for the head: 4 cascoded 1 uA PMOS units into 4 NMOS diodes W/L = 1/20
* (~0.95 V at tt); 4 uA and a decoupling capacitor because the 10 head cascodes' Cgs kick it.
* VCN (~1.1 V) would put nd and no near 0.35 V; the output cascode's drain is VGP, which falls to
* ~0.3 V at ss_cold, 1.62 V, IIN = 60 uA (PMOS diode Vsg ~1.3 V), so the head sits lower: ~0.2 V
XPH ph VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XPHC VCH VCP ph VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
XNH VCH VCH VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units as one kit instance (m = mult = 4)
* VCH decoupling to VSSA: kit MIM 25 x 25 um (~1.3 pF)
XCVCH VCH VSSA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
.ends tf_split
