* Test input for benches/startup.py cmp_bias_paths (written by hand): tf_cmp with its XMRP
* diode, and a flat tf_slice3 as the extraction writes it (no device names; drain and source of
* a device in either order), with one pfet diode on xcmpK_vpl to VDDA for each drawn slice
* and other pfets on the same nets that must not be taken for it.
.subckt tf_cmp VDDA VSSA X VBC V
XMRN VPL VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1
XMRP VPL VPL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
XMPL1 A VPL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 mult=3
.ends tf_cmp
.subckt tf_slice3 VDDA VSSA VGP VCP VBN VCN VBP VBC T44 T43 T42 T41 T40 T39 T38 T37 T36 V14 V13 V12
X13 xcmp14_vpl VBC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1
X27 xcmp14_s2 xcmp14_vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
X247 xcmp14_vpl xcmp14_vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
X31 VDDA xcmp13_vpl xcmp13_vpl VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
X32 xcmp13_a xcmp13_vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
X40 xcmp12_vpl xcmp12_vpl VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5
X41 xcmp12_vpl xcmp12_vpl VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends tf_slice3
