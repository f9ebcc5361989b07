* tatflash: top level
.subckt tatflash VDDA VSSA VDDD VSSD IIN IREF CLK RST_N CAL_START TRIM_WE
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0
+ CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
* ports and structure: doc/design-top.md
Xcore VDDA VSSA IIN IREF
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 tf_core
* the comparators' outputs run about 100 um to the logic (0.1 fF/um)
Cw14 V14 VSSA 10f
Cw13 V13 VSSA 10f
Cw12 V12 VSSA 10f
Cw11 V11 VSSA 10f
Cw10 V10 VSSA 10f
Cw9 V9 VSSA 10f
Cw8 V8 VSSA 10f
Cw7 V7 VSSA 10f
Cw6 V6 VSSA 10f
Cw5 V5 VSSA 10f
Cw4 V4 VSSA 10f
Cw3 V3 VSSA 10f
Cw2 V2 VSSA 10f
Cw1 V1 VSSA 10f
Cw0 V0 VSSA 10f
Xlogic VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 CAL_START TRIM_WE
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0
+ CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 tf_logic
.ends tatflash
