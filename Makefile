# tatflash: build and run.
#   make typ     the main job: the whole converter (transistors + tf_convert as kit cells)
#                converting the 32-level staircase at typical; prints the 32 codes
#   make test    unit tests (measurement code, logic bench in Icarus, generated files up to date)
#   make logic   synthesise tf_convert (Yosys, sky130_fd_sc_hd) and write its transistor netlist
#   make corners draw the three slices 12-14 (layout/tf_slice3.py, gdstk) into build/layout/
#   make tables  gm/ID tables of nfet_01v8 and pfet_01v8 (build/tables, from ngspice sweeps)
#   make check   the whole sign-off: signoff run signoff/tatflash.toml
# PDK_ROOT must point at the kits (default /opt/pdk).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_PORTS := VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 CODE3 CODE2 CODE1 CODE0

.PHONY: all typ test logic tables slices corners check clean

all: logic

logic: build/logic/tf_convert.spice

build/logic/tf_convert.v: rtl/tf_convert.sv tools/synth_logic.ys
	mkdir -p build/logic
	test -f $(LIB) || { echo "missing Liberty: $(LIB)"; exit 1; }
	ln -sfn $(LIB) build/logic/sc_hd_tt.lib
	yosys -q -l build/logic/synth.log -s tools/synth_logic.ys

build/logic/tf_convert.spice: build/logic/tf_convert.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/logic/tf_convert.v $@ --ports "$(LOGIC_PORTS)"

corners: build/layout/tf_slice3.gds

build/layout/tf_slice3.gds: layout/tf_slice3.py cells/tf_cmp.spice cells/tf_trim.spice cells/tf_branch.spice cells/tf_refunit.spice
	$(PYTHON) layout/tf_slice3.py $@

tables:
	$(PYTHON) tools/gmid.py build/tables

# cells/tf_slices.spice is generated and committed; this remakes it from its generator.
slices:
	$(PYTHON) tools/gen_slices.py cells/tf_slices.spice

typ: logic
	signoff sim signoff/tatflash.toml staircase --corner tt
	@grep -h '^codes' build/signoff/tatflash.sim.staircase/spec/staircase/tt/post.log

test: logic
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh build/logic

check: logic
	signoff run signoff/tatflash.toml

clean:
	rm -rf build
