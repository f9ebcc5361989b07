* tf_slice3: tatflash slices 12, 13 and 14 as one drawn leaf block (layout/tf_slice3.py;
* doc/notes/layout-column-pitch.md). Slice 14 holds the slowest decision of the schematic's delay
* bench at ss_cold, -10 C (far step 0 -> T'+2 uA); 12 and 13 are its neighbours.
* Ports: VDDA VSSA VGP VCP VBN VCN VBP VBC, trim codes T44..T36 (T[3k+2:3k] for slice k, MSB first)
* and the comparator outputs V14 V13 V12, as tf_core names them.
* Each slice is the schematic slice of cells/tf_slices.spice (PMOS branch, 5 + 2k reference units,
* trim DAC, comparator) without the estimated wire load Cwx on X: the extraction of the drawn
* block carries the wiring of X12, X13 and X14 instead. The layout adds a dummy mirror device
* (all pins on VSSA) at each end of its four rows of reference mirrors; LVS drops them as shorted.
.subckt tf_slice3 VDDA VSSA VGP VCP VBN VCN VBP VBC T44 T43 T42 T41 T40 T39 T38 T37 T36 V14 V13 V12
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
