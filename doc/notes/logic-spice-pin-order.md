# logic: cell pins and subcircuit ports in the wrong order

**Symptom.** The first synthesis wrote the cell netlist with Yosys's `write_spice`. Its lines
connect the kit cells by position, in the order of the Liberty black box, for example
`X10 res_q.7 res_q.8 11 res_q.9 sky130_fd_sc_hd__nand3b_1` (pins B C Y A_N), while the kit's
subcircuit is `.subckt sky130_fd_sc_hd__nand3b_1 A_N B C VGND VNB VPB VPWR Y`; the supply pins
were missing as well. Included as it was, that netlist would have connected output Y to a supply
pin and A_N to Y, with no error from ngspice. In the same way Yosys writes the module's ports in
its own order (`CLK V[14:0] RST_N CODE[3:0]` in the netlist, not the order of the source).

**Cause.** `read_liberty -lib` gives black boxes that have no supply pins, whose pins are
ordered by Yosys and not by the kit's SPICE; `write_spice` cannot know the kit's order.

**Fix.** Synthesis writes the Verilog netlist (`write_verilog -noattr`, named connections);
`tools/netlist_to_spice.py` connects each pin by name in the order of the kit's own `.subckt`
line, puts VPWR/VPB on VDDD and VGND/VNB on VSSD, fails on a pin the kit cell lacks or leaves
open, and writes the subcircuit's ports in the order given by `--ports` (it fails if the
netlist's port bits are not exactly those).

**Runs that showed it.** `yosys -s tools/synth_logic.ys` with `write_spice` (the nand3b line
above, compared by hand with the kit file); the first `netlist_to_spice.py --ports ...` run,
which refused the netlist's port order. After the fix: the kit-cell gate-level Icarus run of
`tests/logic/tb_tf_convert.sv` (56 passed) and the ngspice transient of the transistor netlist
(all codes right at tt, ss_cold, ff_hot).
