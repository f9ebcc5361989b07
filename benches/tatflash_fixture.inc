* benches/tatflash_fixture.inc: the bench around the whole converter (tatflash top with
* tf_convert as kit transistor cells), shared by the staircase and power decks. Everything but
* the column current IIN, which each deck drives itself (with 200 fF || 10 MOhm on IIN).
* Supplies: ideal {vdd} and 0, then 1 Ohm and 1 nH into each of VDDA, VSSA, VDDD, VSSD.
* IREF 8 uA || 10 MOhm || 0.5 pF. CLK 40 MHz, 200 ps edges, 100 Ohm; first rising edge at 12.5 ns.
* RST_N low for the first 20 ns, through 100 Ohm. Trim pins: code 4 (100) on every slice through
* 100 Ohm. CODE outputs loaded with 10 fF.

.include ../cells/tf_slices.spice
.include ../cells/tf_core.spice
.include ../cells/tatflash.spice
.include ../build/logic/tf_convert.spice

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

* trim pins: code 4 (100) on every slice, each pin through 100 Ohm
.subckt tb_code4 H L T2 T1 T0
R2 H T2 100
R1 L T1 100
R0 L T0 100
.ends tb_code4
Xc14 vsup 0 T44 T43 T42 tb_code4
Xc13 vsup 0 T41 T40 T39 tb_code4
Xc12 vsup 0 T38 T37 T36 tb_code4
Xc11 vsup 0 T35 T34 T33 tb_code4
Xc10 vsup 0 T32 T31 T30 tb_code4
Xc9 vsup 0 T29 T28 T27 tb_code4
Xc8 vsup 0 T26 T25 T24 tb_code4
Xc7 vsup 0 T23 T22 T21 tb_code4
Xc6 vsup 0 T20 T19 T18 tb_code4
Xc5 vsup 0 T17 T16 T15 tb_code4
Xc4 vsup 0 T14 T13 T12 tb_code4
Xc3 vsup 0 T11 T10 T9 tb_code4
Xc2 vsup 0 T8 T7 T6 tb_code4
Xc1 vsup 0 T5 T4 T3 tb_code4
Xc0 vsup 0 T2 T1 T0 tb_code4

Xdut VDDA VSSA VDDD VSSD IIN IREF CLK RST_N
+ T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ CODE3 CODE2 CODE1 CODE0 tatflash
Cl3 CODE3 0 10f
Cl2 CODE2 0 10f
Cl1 CODE1 0 10f
Cl0 CODE0 0 10f

Rin IIN 0 10meg
Cin IIN 0 200f
