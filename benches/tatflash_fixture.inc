* benches/tatflash_fixture.inc: the bench around the whole converter (tatflash top with
* tf_logic as kit transistor cells), shared by the staircase and power decks. Everything but
* the column current IIN, which each deck drives itself (with 200 fF || 10 MOhm on IIN).
* Supplies: ideal {vdd} and 0, then 1 Ohm and 1 nH into each of VDDA, VSSA, VDDD, VSSD.
* IREF 8 uA || 10 MOhm || 0.5 pF. CLK 40 MHz, 200 ps edges, 100 Ohm; first rising edge at 12.5 ns.
* RST_N low for the first 20 ns, through 100 Ohm. CAL_START, TRIM_WE, TRIM_ADDR3..0 and
* TRIM_WDATA2..0 held at 0 through 100 Ohm (they do not move in these decks): no calibration runs
* and the trim registers keep their reset code 4 (100) on every slice, which tf_logic drives into
* tf_core. Outputs loaded with 10 fF each: CODE3..0, CAL_BUSY, CAL_IDX3..0 and T44..T0.

.include ../cells/tf_slices.spice
.include ../cells/tf_core.spice
.include ../cells/tatflash.spice
.include ../build/logic/tf_logic.spice

* supplies: ideal sources, then 1 Ohm and 1 nH into each pin
Vsup vsup 0 {vdd}
Rpa vsup pa 1
Lpa pa VDDA 1n
Rpd vsup pd 1
Lpd pd VDDD 1n
Rga 0 ga 1
Lga ga VSSA 1n
Rgd 0 gd 1
Lgd gd VSSD 1n

* reference current 8 uA into IREF, with its source's 10 MOhm || 0.5 pF
Iref 0 IREF 8u
Rref IREF 0 10meg
Cref IREF 0 0.5p

* clock and reset through 100 Ohm, 200 ps edges
Vclk clks 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
Rclk clks CLK 100
Vrst rsts 0 pwl(0 0 20n 0 20.2n {vdd})
Rrst rsts RST_N 100

* logic inputs that do not move: held at 0, each through 100 Ohm
Rcs 0 CAL_START 100
Rwe 0 TRIM_WE 100
Ra3 0 TRIM_ADDR3 100
Ra2 0 TRIM_ADDR2 100
Ra1 0 TRIM_ADDR1 100
Ra0 0 TRIM_ADDR0 100
Rw2 0 TRIM_WDATA2 100
Rw1 0 TRIM_WDATA1 100
Rw0 0 TRIM_WDATA0 100

Xdut VDDA VSSA VDDD VSSD IIN IREF CLK RST_N CAL_START TRIM_WE
+ TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0
+ CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 tatflash
* output loads, 10 fF each
Cl3 CODE3 0 10f
Cl2 CODE2 0 10f
Cl1 CODE1 0 10f
Cl0 CODE0 0 10f
Clb CAL_BUSY 0 10f
Cli3 CAL_IDX3 0 10f
Cli2 CAL_IDX2 0 10f
Cli1 CAL_IDX1 0 10f
Cli0 CAL_IDX0 0 10f
Clt44 T44 0 10f
Clt43 T43 0 10f
Clt42 T42 0 10f
Clt41 T41 0 10f
Clt40 T40 0 10f
Clt39 T39 0 10f
Clt38 T38 0 10f
Clt37 T37 0 10f
Clt36 T36 0 10f
Clt35 T35 0 10f
Clt34 T34 0 10f
Clt33 T33 0 10f
Clt32 T32 0 10f
Clt31 T31 0 10f
Clt30 T30 0 10f
Clt29 T29 0 10f
Clt28 T28 0 10f
Clt27 T27 0 10f
Clt26 T26 0 10f
Clt25 T25 0 10f
Clt24 T24 0 10f
Clt23 T23 0 10f
Clt22 T22 0 10f
Clt21 T21 0 10f
Clt20 T20 0 10f
Clt19 T19 0 10f
Clt18 T18 0 10f
Clt17 T17 0 10f
Clt16 T16 0 10f
Clt15 T15 0 10f
Clt14 T14 0 10f
Clt13 T13 0 10f
Clt12 T12 0 10f
Clt11 T11 0 10f
Clt10 T10 0 10f
Clt9 T9 0 10f
Clt8 T8 0 10f
Clt7 T7 0 10f
Clt6 T6 0 10f
Clt5 T5 0 10f
Clt4 T4 0 10f
Clt3 T3 0 10f
Clt2 T2 0 10f
Clt1 T1 0 10f
Clt0 T0 0 10f

Rin IIN 0 10meg
Cin IIN 0 200f
