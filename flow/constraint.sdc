# Timing constraints of tatflash's logic (tf_logic, or tf_convert alone) for the stock flow
# (flow/run_flow.sh) and the timing of its routed layout (flow/sta_final.tcl). Units: ns, pF
# (sky130_fd_sc_hd's Liberty). tf_convert alone has no calibration ports: they are constrained
# only where the top has CAL_BUSY.

# 40 MS/s conversion clock from the bench: 100 ohm source, 200 ps edges.
create_clock -name CLK -period 25.0 [get_ports CLK]
set_input_transition 0.2 [get_ports CLK]
# Jitter and the supply's share of skew, outside the tree that the flow builds.
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5 % on-chip variation on every cell and net delay, early and late, at both Liberty corners.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set has_cal [expr {[llength [get_ports -quiet CAL_BUSY]] > 0}]
# tf_convert alone brings out its resolve register RES, which tf_cal reads inside tf_logic.
set has_res [expr {[llength [get_ports -quiet RES*]] > 0}]

# --- Inputs ----------------------------------------------------------------------------------
# V[14:0], the comparator outputs, arrive from the analog core. IIN changes 1 ns after a
# capture edge and a comparator decides within 10 ns (the decision-delay row), so V settles at
# most 11 ns after the edge; 0.5 ns more for the wire across the core: 11.5 ns. It never moves
# before IIN does, 1 ns after the edge (min). A comparator that is still deciding at the edge
# is the resolve register's case, not a timing path.
# Each V is driven by tf_cmp's output inverter: dfrtp_1's D pin and 10 fF in about 0.3 ns at
# tt; 0.6 ns is taken at the slow corner.
set v_in [get_ports {V[*]}]
set_input_delay -clock CLK -max 11.5 $v_in
set_input_delay -clock CLK -min 1.0 $v_in
set_input_transition -max 0.6 $v_in
set_input_transition -min 0.2 $v_in

# RST_N, CAL_START, TRIM_WE, TRIM_ADDR[3:0], TRIM_WDATA[2:0] come from the system's control
# registers on the same CLK: 5 ns (a fifth of the period) for their clock-to-output and the
# routing to this block, 0.5 ns at the earliest. Bench drive: 100 ohm, 200 ps edges.
set ctl_in [get_ports RST_N]
if {$has_cal} {
    set ctl_in [concat $ctl_in [get_ports {CAL_START TRIM_WE TRIM_ADDR[*] TRIM_WDATA[*]}]]
}
set_input_delay -clock CLK -max 5.0 $ctl_in
set_input_delay -clock CLK -min 0.5 $ctl_in
set_input_transition 0.2 $ctl_in

# --- Outputs ---------------------------------------------------------------------------------
# CODE[3:0], CAL_BUSY and CAL_IDX[3:0] leave the block for the accelerator's logic (and the
# bench), registered there on the same CLK: 5 ns for the routing and that register's setup;
# min 0 (its hold). Load 10 fF, the benches' CODE load. RES of tf_convert alone is taken the
# same way (tf_cal's registers on the same CLK).
set dig_out [get_ports {CODE[*]}]
if {$has_cal} {
    set dig_out [concat $dig_out [get_ports {CAL_BUSY CAL_IDX[*]}]]
}
if {$has_res} {
    set dig_out [concat $dig_out [get_ports {RES[*]}]]
}
set_output_delay -clock CLK -max 5.0 $dig_out
set_output_delay -clock CLK -min 0.0 $dig_out
set_load 0.010 $dig_out

# T[44:0], the trim codes, drive the trim DACs' switch drivers in the 15 slices. No register
# samples them: a new trial bit must only settle in the DAC and the comparator before the
# sequencer's captures, 4 cycles later. Half a period is given to the switch drivers and the
# DAC (12.5 ns), so T must arrive within the first half; min 0. Load: tf_trim's first
# inverter (about 2 fF) and up to 300 um of wire across the slices (about 25 fF).
if {$has_cal} {
    set t_out [get_ports {T[*]}]
    set_output_delay -clock CLK -max 12.5 $t_out
    set_output_delay -clock CLK -min 0.0 $t_out
    set_load 0.027 $t_out
}
