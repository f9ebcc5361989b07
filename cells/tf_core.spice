* tf_core: analog core of tatflash
.subckt tf_core VDDA VSSA IIN IREF T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0
* ports, trim and output order, wire-load estimates: doc/design-top.md
* bias from the bench's 8 uA reference: reference-unit, trim-unit, cascode and comparator biases
Xbias VDDA VSSA IREF VBN VBP VCN VCP VBC tf_bias
* input splitter: IIN + 8 uA pedestal, copied to the shared PMOS branch gate VGP
Xsplit VDDA VSSA IIN VBP VCP VCN VGP tf_split
Xs0 VDDA VSSA VGP VCP VBN VCN VBP VBC T2 T1 T0 V0 tf_slice_0
Xs1 VDDA VSSA VGP VCP VBN VCN VBP VBC T5 T4 T3 V1 tf_slice_1
Xs2 VDDA VSSA VGP VCP VBN VCN VBP VBC T8 T7 T6 V2 tf_slice_2
Xs3 VDDA VSSA VGP VCP VBN VCN VBP VBC T11 T10 T9 V3 tf_slice_3
Xs4 VDDA VSSA VGP VCP VBN VCN VBP VBC T14 T13 T12 V4 tf_slice_4
Xs5 VDDA VSSA VGP VCP VBN VCN VBP VBC T17 T16 T15 V5 tf_slice_5
Xs6 VDDA VSSA VGP VCP VBN VCN VBP VBC T20 T19 T18 V6 tf_slice_6
Xs7 VDDA VSSA VGP VCP VBN VCN VBP VBC T23 T22 T21 V7 tf_slice_7
Xs8 VDDA VSSA VGP VCP VBN VCN VBP VBC T26 T25 T24 V8 tf_slice_8
Xs9 VDDA VSSA VGP VCP VBN VCN VBP VBC T29 T28 T27 V9 tf_slice_9
Xs10 VDDA VSSA VGP VCP VBN VCN VBP VBC T32 T31 T30 V10 tf_slice_10
Xs11 VDDA VSSA VGP VCP VBN VCN VBP VBC T35 T34 T33 V11 tf_slice_11
* slices 12, 13 and 14: the drawn block (layout/tf_slice3.py), simulated as its extraction
Xs12_14 VDDA VSSA VGP VCP VBN VCN VBP VBC T44 T43 T42 T41 T40 T39 T38 T37 T36 V14 V13 V12 tf_slice3
* estimated wiring: VGP and the bias lines run the length of the row (about 300 um at 0.1 fF/um);
* IIN comes in on a short track from the column (about 50 um)
Cw_vgp VGP VDDA 30f
Cw_vbn VBN VSSA 30f
Cw_vcn VCN VSSA 30f
Cw_vbp VBP VDDA 30f
Cw_vcp VCP VDDA 30f
Cw_vbc VBC VSSA 30f
Cw_iin IIN VSSA 5f
* on-die decoupling, kit MIM capacitors (about 2 fF/um^2):
* supply: 4 x 30 um x 30 um, about 7 pF between VDDA and VSSA, holds the supply against the
* comparators' switching current through the package's 1 nH
Xcd0 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd1 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd2 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcd3 VDDA VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* bias lines: 10 um x 10 um, about 0.2 pF each to their own rail, so that the trim switches' and
* comparators' kick-back through Cgd settles in a fraction of a clock. VGP is left bare: a
* capacitor there would slow every branch (it is the speed-critical node).
Xcb_vbn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vcn VCN VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vbp VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vcp VDDA VCP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcb_vbc VBC VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tf_core
