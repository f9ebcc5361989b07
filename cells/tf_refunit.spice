* tf_refunit: reference units of the ladder
* Cascoded 2 uA units, n of them in parallel.
* Ports: VSSA VBN VCN D; parameter n (units, default 1). Sinks n x 2 uA from D.
* The n units add at all four terminals, so each side is one kit instance with m = mult = n at the
* unit's own W and L: the kit scales its one mismatch draw by 1/sqrt(l*w*mult), as n separate
* units would average (doc/notes/unit-collapse.md).
.subckt tf_refunit VSSA VBN VCN D n=1
* mirror device: W/L = 1/2 at 2 uA a unit (Vgs ~0.75 V, gm/ID ~10/V, Vdsat ~0.1 V); area 2 um2 a
* unit gives sigma(Vgs) ~2.5 mV, averaged over the slice's 5+2k units
XM m VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n} mult={n} $ unit of the VBN diode in tf_bias: same W, L, density
* cascode: same density as the cascodes of the VBN diode in tf_bias, so m sits at the diode's
* drain voltage (~0.34 V at tt); lifts the output resistance so X can move 0.75..1.05 V
XC D VCN m VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={n} mult={n} $ unit cascode, as in the VBN diode
.ends tf_refunit
