* tf_split: input splitter head of tatflash
.subckt tf_split VDDA VSSA IIN VBP VCP VCN VGP
* ports, structure and the reasons for the sizes: doc/design-split.md
* pedestal into IIN
XPP pp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 trim units of 8/7 uA = the 8 uA pedestal; L=2 for matching
XPC IIN VCP pp VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ the unit cascode, one a unit: output resistance at IIN
* NMOS diode and its two cascodes
XND nd IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 head units 6/0.5: Vov ~0.15 V at 49 uA, IIN's gate load ~0.25 pF with the output's
XNDC nA VCH nd VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ wide (weak inversion): small Vgs keeps nd >= 0.15 V
XNDC2 IIN VCH2 nA VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 $ same unit as XNDC: holds nA near VGP so both head drains match
* NMOS output 1:N (N = 4), cascoded as the diode
XNO no IIN VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ 2N = 8 head units: ratio 1:N to XND
XNOC VGP VCH no VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8 $ XNDC's unit at the same density: no = nd
* boost below the cascodes: the head's devices run IB more, the diode and branches do not
XBD bd VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ IB = 21 trim units = 24 uA into nd: gm at the low thresholds (kept for ff_hot)
XBDC nd VCP bd VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=21 mult=21 $ the unit cascode, one a unit
XBO bo VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84 mult=84 $ N x IB = 84 units = 96 uA into no: balances XBD at ratio 1:N
XBOC no VCP bo VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84 mult=84 $ the unit cascode, one a unit
* PMOS diode: N copies of the branch (tf_branch)
XPD pdd VGP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4 $ N = 4 branch mirror devices: each branch is 1/N of it
XPDC VGP VCP pdd VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4 $ N = 4 branch cascodes: the diode's drain matches the branches'
* the head's cascode bias VCH
XPH ph VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 trim units = 4.6 uA: enough that the head cascodes' Cgs kick settles
XPHC VCH VCP ph VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ the unit cascode, one a unit
XNH VCH VCH VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 long diodes: VCH ~0.9 V, VGP - V(no) >= Vdsat + 70 mV at ss_cold, 1.62 V (5 left 19 mV)
XCVCH VCH VSSA sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 $ ~1.3 pF: holds VCH against the 10 head cascodes' kick
* the second cascode's bias VCH2
XPH2 ph2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ 7 trim units = 8 uA into XNH2
XPHC2 VCH2 VCP ph2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7 $ the unit cascode, one a unit
XNH2 VCH2 VCH2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 diodes at 2 uA centre nA (branch error -0.42 / +0.50 uA at ss_cold / ff_hot, 60 uA)
XCVCH2 VCH2 VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 $ ~0.45 pF: holds VCH2 against XNDC2's kick
.ends tf_split
