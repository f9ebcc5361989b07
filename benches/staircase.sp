* tatflash staircase bench: the whole converter, analog core as transistors and tf_logic as
* kit transistor cells, converting a 16-level staircase up and down at 40 MS/s.
*
* Figure printed (by the post script benches/staircase_post.py from the CODE waveforms):
*   codes_ok  number of the 32 conversions whose CODE equals the level index. The levels are
*             IIN = 0, 4, ..., 60 uA then 60, 56, ..., 0 uA, one level per conversion; level i
*             is captured at clock edge 1+i (37.5 + 25 i ns, the first edge after reset) and its
*             CODE is read half a clock after edge 3+i (100 + 25 i ns), two clocks after its
*             capture (latency two clocks). Trim codes 4 (100) on every slice: tf_logic's trim
*             registers at their reset value (no calibration runs; CAL_START and the trim
*             port held at 0).
*
* Conditions: IIN from an ideal source with 1 ns edges, in parallel with 200 fF and 10 MOhm;
* IREF 8 uA with 10 MOhm || 0.5 pF; every supply pin through 1 Ohm and 1 nH from {vdd} or 0;
* CLK 40 MHz, 200 ps edges, through 100 Ohm; RST_N and the other logic inputs through 100 Ohm;
* every logic output (CODE, CAL_BUSY, CAL_IDX, T) loaded with 10 fF. RST_N is held low for the
* first 20 ns (reset in every transient). Levels change 1 ns after a capture edge (clock edges
* at 12.5 + 25 n ns); level 0 from t = 0 (the transient's operating point at IIN = 0). The
* transient ends at the last read, 875 ns: reset, 32 conversions and the two clocks of latency.

.include tatflash_fixture.inc

* column current into IIN: the staircase, 1 ns edges, 1 ns after each capture edge
Iin 0 IIN pwl(
+ 0 0 38.5n 0u 39.5n 4u 63.5n 4u 64.5n 8u 88.5n 8u
+ 89.5n 12u 113.5n 12u 114.5n 16u 138.5n 16u 139.5n 20u 163.5n 20u
+ 164.5n 24u 188.5n 24u 189.5n 28u 213.5n 28u 214.5n 32u 238.5n 32u
+ 239.5n 36u 263.5n 36u 264.5n 40u 288.5n 40u 289.5n 44u 313.5n 44u
+ 314.5n 48u 338.5n 48u 339.5n 52u 363.5n 52u 364.5n 56u 388.5n 56u
+ 389.5n 60u 413.5n 60u 414.5n 60u 438.5n 60u 439.5n 56u 463.5n 56u
+ 464.5n 52u 488.5n 52u 489.5n 48u 513.5n 48u 514.5n 44u 538.5n 44u
+ 539.5n 40u 563.5n 40u 564.5n 36u 588.5n 36u 589.5n 32u 613.5n 32u
+ 614.5n 28u 638.5n 28u 639.5n 24u 663.5n 24u 664.5n 20u 688.5n 20u
+ 689.5n 16u 713.5n 16u 714.5n 12u 738.5n 12u 739.5n 8u 763.5n 8u
+ 764.5n 4u 788.5n 4u 789.5n 0u )

.control
set num_threads=1
save v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VDDA)
* time step at most 0.5 ns: the default cap (the 0.1 ns print step) made every quiet stretch
* between clock edges as costly as an edge; the figure is read half a clock after an edge, and
* at tt the same 32 codes came out with a 0.25 ns cap (426 s of CPU) and a 0.5 ns cap (341 s)
tran 0.1n 876n 0 0.5n
wrdata codes.txt v(CODE3) v(CODE2) v(CODE1) v(CODE0)
meas tran vdda_min min v(VDDA) from=50n to=875n
.endc
.end
