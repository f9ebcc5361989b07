# Timing and checks of the routed logic (6_final.odb of flow/run_flow.sh), run in the flow's build
# folder by `openroad -exit -no_init`. Needs TF_ROOT, TF_TOP and PDK_ROOT.
#
# Timing: both Liberty corners in one session (slow = ss_n40C_1v60, fast = ff_n40C_1v95), the
# project's SDC (5 % derate early and late, the port delays), clocks propagated through the built
# tree, wire parasitics from the flow's own extraction of the routed layout (6_final.spef, OpenRCX
# with the platform's rules, one extraction for both corners). setup_slack_ns and hold_slack_ns are
# the worst over the two corners of every timing check (setup or recovery, hold or removal).
#
# Violations: detailed-route DRC markers of a fresh check on the final layout, plus nets that break
# the antenna rule, plus signal nets with two or more pins and no routed wire.
#
# Prints "name = number" lines; any error ends the script with a non-zero exit (openroad -exit).

foreach v {TF_ROOT TF_TOP PDK_ROOT} {
    if {![info exists ::env($v)]} { error "sta_final.tcl: $v is not set" }
}
set top $::env(TF_TOP)
set res results/sky130hd/$top/base
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner_libs [list \
    slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

foreach f [list $res/6_final.odb $res/6_final.spef $::env(TF_ROOT)/flow/constraint.sdc] {
    if {![file exists $f]} { error "sta_final.tcl: missing $f" }
}

define_corners slow fast
foreach {corner lib} $corner_libs {
    if {![file exists $lib]} { error "sta_final.tcl: missing Liberty $lib" }
    read_liberty -corner $corner $lib
}
read_db $res/6_final.odb
read_sdc $::env(TF_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef

# Every register and port path constrained: nothing unclocked, unconstrained or looped (check_setup
# returns 0 when it finds any).
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
    error "sta_final.tcl: check_setup found unclocked or unconstrained paths (above)"
}

proc slack_ns {corner min_max} {
    set s [worst_slack -corner $corner $min_max]
    # No path at all reads as a huge slack: that is a broken constraint, not a pass.
    if {$s > 1e6 || $s < -1e6} {
        error "sta_final.tcl: no timed path at corner $corner ($min_max)"
    }
    return $s
}

set setup {}
set hold {}
foreach {corner lib} $corner_libs {
    set s [slack_ns $corner -max]
    set h [slack_ns $corner -min]
    lappend setup $s
    lappend hold $h
    puts [format "setup_slack_%s_ns = %.4f" $corner $s]
    puts [format "hold_slack_%s_ns = %.4f" $corner $h]
}
foreach {corner lib} $corner_libs {
    puts "--- worst setup path, $corner corner"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    puts "--- worst hold path, $corner corner"
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
set n_slew [sta::max_slew_violation_count]
set n_cap [sta::max_capacitance_violation_count]

# --- Violations on the routed layout ----------------------------------------------------------
drt::check_drc -output_file final_drc.rpt
set n_drc 0
set fh [open final_drc.rpt r]
while {[gets $fh line] >= 0} {
    if {[string match "violation type:*" [string trim $line]]} { incr n_drc }
}
close $fh

set n_ant [check_antennas -report_file final_antenna.rpt]

set block [ord::get_db_block]
set n_unrouted 0
set n_signal 0
foreach net [$block getNets] {
    set type [$net getSigType]
    if {$type eq "POWER" || $type eq "GROUND"} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} { continue }
    incr n_signal
    if {[$net getWire] eq "NULL"} {
        incr n_unrouted
        puts "unrouted net: [$net getName]"
    }
}
if {$n_signal == 0} { error "sta_final.tcl: no signal net found" }

# --- Size ---------------------------------------------------------------------------------------
# Logic cells: every instance but fill, tap, decap and antenna diodes (physical only).
set dbu [$block getDbUnitsPerMicron]
set n_cells 0
set area 0.0
set n_all 0
foreach inst [$block getInsts] {
    incr n_all
    set m [$inst getMaster]
    set name [$m getName]
    if {[$m isFiller] || [$m getType] ne "CORE"
        || [regexp {__(fill|tap|decap|diode)} $name]} { continue }
    incr n_cells
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]
set die_um2 [expr {([$die xMax] - [$die xMin]) * double([$die yMax] - [$die yMin]) / ($dbu * $dbu)}]

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "drc_markers = $n_drc"
puts "antenna_nets = $n_ant"
puts "unrouted_nets = $n_unrouted"
puts "violations = [expr {$n_drc + $n_ant + $n_unrouted}]"
puts "max_slew_violations = $n_slew"
puts "max_cap_violations = $n_cap"
puts "signal_nets = $n_signal"
puts "cells = $n_cells"
puts [format "area_um2 = %.1f" $area]
puts "instances = $n_all"
puts [format "die_area_um2 = %.1f" $die_um2]
