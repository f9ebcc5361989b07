* benches/tf_logic_convert_only.inc: the logic that acts in the staircase deck, in tf_logic's place
*
* In a staircase run no calibration runs (CAL_START and the trim port sit at 0), so of tf_logic
* only tf_convert acts: its synthesised netlist (build/logic/tf_convert.spice, 1182 kit
* transistors) converts, and the trim registers only hold their reset code, 4 (100), on every
* slice. This subcircuit stands in tf_logic's place under the tatflash top (cells/tatflash.spice)
* in that deck alone: tf_convert as transistors, the trim codes as ties through 100 Ohm to VDDD
* (bit 2 of each slice) and VSSD (bits 1 and 0), CAL_BUSY at 0 and CAL_IDX at 15 as tf_cal
* holds them while idle. The whole tf_logic (4052 transistors) made a staircase run at tt cost
* about three times as much (doc/notes/logic-deck-cost.md); the power deck carries it whole.
.subckt tf_logic VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0
+ CAL_START TRIM_WE TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0
+ CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
Xconv VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 CODE3 CODE2 CODE1 CODE0
+ res14 res13 res12 res11 res10 res9 res8 res7 res6 res5 res4 res3 res2 res1 res0 tf_convert
* trim codes 4 (100): bit 2 of slice k (T[3k+2]) high, bits 1 and 0 low
Rt44 VDDD T44 100
Rt43 VSSD T43 100
Rt42 VSSD T42 100
Rt41 VDDD T41 100
Rt40 VSSD T40 100
Rt39 VSSD T39 100
Rt38 VDDD T38 100
Rt37 VSSD T37 100
Rt36 VSSD T36 100
Rt35 VDDD T35 100
Rt34 VSSD T34 100
Rt33 VSSD T33 100
Rt32 VDDD T32 100
Rt31 VSSD T31 100
Rt30 VSSD T30 100
Rt29 VDDD T29 100
Rt28 VSSD T28 100
Rt27 VSSD T27 100
Rt26 VDDD T26 100
Rt25 VSSD T25 100
Rt24 VSSD T24 100
Rt23 VDDD T23 100
Rt22 VSSD T22 100
Rt21 VSSD T21 100
Rt20 VDDD T20 100
Rt19 VSSD T19 100
Rt18 VSSD T18 100
Rt17 VDDD T17 100
Rt16 VSSD T16 100
Rt15 VSSD T15 100
Rt14 VDDD T14 100
Rt13 VSSD T13 100
Rt12 VSSD T12 100
Rt11 VDDD T11 100
Rt10 VSSD T10 100
Rt9 VSSD T9 100
Rt8 VDDD T8 100
Rt7 VSSD T7 100
Rt6 VSSD T6 100
Rt5 VDDD T5 100
Rt4 VSSD T4 100
Rt3 VSSD T3 100
Rt2 VDDD T2 100
Rt1 VSSD T1 100
Rt0 VSSD T0 100
* idle status: CAL_BUSY = 0, CAL_IDX = 15
Rbusy VSSD CAL_BUSY 100
Ridx3 VDDD CAL_IDX3 100
Ridx2 VDDD CAL_IDX2 100
Ridx1 VDDD CAL_IDX1 100
Ridx0 VDDD CAL_IDX0 100
.ends tf_logic
