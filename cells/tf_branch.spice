* tf_branch: one slice's cascoded PMOS branch
.subckt tf_branch VDDA VGP VCP D
* sources IIN + 8 uA into D, 1/N of tf_split's PMOS diode; ports and reasons: doc/design-mirrors.md
XM s VGP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/0.5: area 8 um2 for matching, gate small enough for VGP to settle, VGP >= 0.33 V at ss_cold
XC D VCP s VDDA sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide cascode: small Vsg leaves XM Vsd >= 0.15 V at 1.62 V
.ends tf_branch
