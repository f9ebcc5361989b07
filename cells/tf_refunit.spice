* tf_refunit: reference units of the ladder
.subckt tf_refunit VSSA VBN VCN D n=1
* n cascoded 2 uA units, each side one kit instance (m = mult = n); ports and reasons: doc/design-mirrors.md
XM m VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n} mult={n} $ unit of the VBN diode in tf_bias: same W, L, density; area 2 um2 a unit
XC D VCN m VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n} mult={n} $ unit cascode, as in the VBN diode: m at the diode's drain voltage
.ends tf_refunit
