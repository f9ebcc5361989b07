* tf_slice3: tatflash slices 12, 13 and 14 as one drawn leaf block
.subckt tf_slice3 VDDA VSSA VGP VCP VBN VCN VBP VBC T44 T43 T42 T41 T40 T39 T38 T37 T36 V14 V13 V12
* ports, structure and the drawing: doc/design-top.md, doc/notes/layout-column-pitch.md
* slice 12: threshold 50 uA, reference 29 x 2 uA = 58 uA
Xbr12 VDDA VGP VCP X12 tf_branch
Xref12 VSSA VBN VCN X12 tf_refunit n=29
Xtrim12 VDDA VSSA X12 VBP VCP VBN VCN T38 T37 T36 tf_trim
Xcmp12 VDDA VSSA X12 VBC V12 tf_cmp
* slice 13: threshold 54 uA, reference 31 x 2 uA = 62 uA
Xbr13 VDDA VGP VCP X13 tf_branch
Xref13 VSSA VBN VCN X13 tf_refunit n=31
Xtrim13 VDDA VSSA X13 VBP VCP VBN VCN T41 T40 T39 tf_trim
Xcmp13 VDDA VSSA X13 VBC V13 tf_cmp
* slice 14: threshold 58 uA, reference 33 x 2 uA = 66 uA
Xbr14 VDDA VGP VCP X14 tf_branch
Xref14 VSSA VBN VCN X14 tf_refunit n=33
Xtrim14 VDDA VSSA X14 VBP VCP VBN VCN T44 T43 T42 tf_trim
Xcmp14 VDDA VSSA X14 VBC V14 tf_cmp
.ends tf_slice3
