# The logic's OpenROAD flow

tf_logic (or tf_convert alone) goes through the stock OpenROAD-flow-scripts under `$FLOW_HOME`
(platform sky130hd) by one script, `flow/run_flow.sh [TOP] [WORK]`, which `make flow` and the
sign-off's command bench `flow` both run. The rows logic_setup_slack, logic_hold_slack and
logic_route_violations read its figures.

## What the script sets

| file | what |
|---|---|
| flow/config.mk | DESIGN_NAME = TOP; the RTL of rtl/ read by Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang); CORNERS = slow fast with SLOW_LIB_FILES = sky130_fd_sc_hd ss_n40C_1v60 and FAST_LIB_FILES = ff_n40C_1v95 from the kit, so that every repair step sees both (setup at the slow corner, hold at the fast one); HOLD_SLACK_MARGIN = SETUP_SLACK_MARGIN = 0.1 ns; CORE_UTILIZATION 40 %, PLACE_DENSITY 0.6; the flow's own detailed route, antenna repair and OpenRCX extraction |
| flow/constraint.sdc | CLK at 25 ns (40 MS/s) with 200 ps edges, 0.25 ns setup and 0.05 ns hold uncertainty; set_timing_derate 0.95 early and 1.05 late on cells and nets; port delays with their reasons (below) |
| flow/sta_final.tcl | on 6_final.odb: both Liberty corners in one session, the same SDC, clocks propagated through the built tree, the flow's 6_final.spef; worst setup (and recovery) and hold (and removal) slack at each corner; a fresh detailed-route DRC check (drt::check_drc), check_antennas, and a count of signal nets with two or more pins and no wire; cell count and area (fill, tap, decap and diode cells left out) |

NUM_CORES is nproc, at most 2 inside CI or a sign-off run. signoff books one core for the bench
and sets OMP_NUM_THREADS = 1, which nproc follows, so the bench runs the flow on one thread.
Any failed step, a missing 6_final.odb or 6_final.spef, a corner with no timed path, or a
`check_setup` complaint ends the script non-zero.

## Port delays (flow/constraint.sdc)

| ports | delay (max / min) | reason |
|---|---|---|
| V[14:0] | 11.5 / 1.0 ns, 0.6 / 0.2 ns edges | IIN moves 1 ns after a capture edge and a comparator decides within 10 ns (the decision-delay row), plus 0.5 ns of wire across the core; nothing moves before IIN does. tf_cmp's output inverter drives the D pin and 10 fF in about 0.3 ns at tt |
| RST_N, CAL_START, TRIM_WE, TRIM_ADDR, TRIM_WDATA | 5.0 / 0.5 ns, 0.2 ns edges | from the system's control registers on the same clock: a fifth of the period for their clock-to-output and routing |
| CODE, CAL_BUSY, CAL_IDX | 5.0 / 0.0 ns, 10 fF | to the accelerator's registers (and the bench) on the same clock: routing and their setup; 10 fF, the benches' CODE load |
| T[44:0] | 12.5 / 0.0 ns, 27 fF | to the trim DACs: no register samples them, and the sequencer waits 4 cycles before its captures; half a period leaves the other half for the switch drivers and the DAC. Load: tf_trim's first inverter and about 300 um of wire |

## Figures

Each run is one flow from the RTL; the slacks are the worst of the two corners, with the
corner in brackets; CPU time is the flow's (the make and its children, from /usr/bin/time).

| top | run | setup slack | hold slack | violations | cells | area (die) | flow CPU, user + sys | wall |
|---|---|---|---|---|---|---|---|---|
| tf_logic | `signoff sim signoff/tatflash.toml flow --corner tt` on 5bcf68f, 1 thread | 9.326 ns (slow) | 0.132 ns (slow) | 0 | 500 | 5,682 um2 (11,555 um2) | 157.9 + 10.5 s | 168 s |
| tf_convert | `NUM_CORES=1 make flow FLOW_TOP=tf_convert` on 5bcf68f | 12.750 ns (slow) | 0.144 ns (fast) | 0 | 121 | 1,665 um2 (3,077 um2) | 59.1 + 8.5 s | 73 s |
| tf_convert, before its RES port | `signoff sim signoff/tatflash.toml flow --corner tt` on 40f0b31, 1 thread | 12.736 ns (slow) | 0.142 ns (fast) | 0 | 107 | 1,523 um2 (3,077 um2) | 55.1 + 8.7 s | 63 s |

tf_logic, in the run of 5bcf68f: the worst setup path is a trim register into its port T[44] at
the slow corner (the 12.5 ns output delay leaves 9.3 ns); the worst hold path is CAL_START into
the register that samples it (start_q) at the slow corner (0.13 ns, after the flow's hold buffers),
and at the fast corner the capture register into the resolve register (0.15 ns). The reset's
recovery and removal checks have 17.9 ns and 0.31 ns or more. Of the flow's 158 CPU-seconds on
one thread, detailed routing took 83 s (violations 132, 56, 57, 2, 0 over five iterations) and
global routing 38 s (36 s of it pin access).

tf_convert: the worst setup path is a comparator input V into its capture register at the slow
corner (12.7 ns, set by the 11.5 ns input delay; the reset's recovery check has 18.5 ns); the
worst hold path is the capture register into the resolve register at the fast corner.

How the counts were checked, once, by hand on the routed tf_convert of 40f0b31 (scratch runs,
not part of the bench): an instance moved by 1.84 um after routing made drt::check_drc report
7 violations, which the script's count of "violation type" lines gives; a net's wire removed
made the unrouted count 1 (design_is_routed agreed); the SDC read without its derate lines moved
the hold slack from 0.142 to 0.161 ns, so the derate is in the figures.
