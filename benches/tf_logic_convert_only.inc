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
* one slice's trim code 4 (100): bit 2 tied high, bits 1 and 0 low, each through 100 Ohm
.subckt tb_code4 H L T2 T1 T0
R2 H T2 100
R1 L T1 100
R0 L T0 100
.ends tb_code4
.subckt tf_logic VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0
+ CAL_START TRIM_WE TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0
+ CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
Xconv VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 CODE3 CODE2 CODE1 CODE0
+ res14 res13 res12 res11 res10 res9 res8 res7 res6 res5 res4 res3 res2 res1 res0 tf_convert
* trim codes 4 on every slice (T[3k+2:3k] of slice k)
Xc14 VDDD VSSD T44 T43 T42 tb_code4
Xc13 VDDD VSSD T41 T40 T39 tb_code4
Xc12 VDDD VSSD T38 T37 T36 tb_code4
Xc11 VDDD VSSD T35 T34 T33 tb_code4
Xc10 VDDD VSSD T32 T31 T30 tb_code4
Xc9 VDDD VSSD T29 T28 T27 tb_code4
Xc8 VDDD VSSD T26 T25 T24 tb_code4
Xc7 VDDD VSSD T23 T22 T21 tb_code4
Xc6 VDDD VSSD T20 T19 T18 tb_code4
Xc5 VDDD VSSD T17 T16 T15 tb_code4
Xc4 VDDD VSSD T14 T13 T12 tb_code4
Xc3 VDDD VSSD T11 T10 T9 tb_code4
Xc2 VDDD VSSD T8 T7 T6 tb_code4
Xc1 VDDD VSSD T5 T4 T3 tb_code4
Xc0 VDDD VSSD T2 T1 T0 tb_code4
* idle status: CAL_BUSY = 0, CAL_IDX = 15
Rbusy VSSD CAL_BUSY 100
Ridx3 VDDD CAL_IDX3 100
Ridx2 VDDD CAL_IDX2 100
Ridx1 VDDD CAL_IDX1 100
Ridx0 VDDD CAL_IDX0 100
.ends tf_logic
