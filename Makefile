# tatflash: build and run.
#   make typ     the main job: the whole converter (transistors, and tf_convert as kit cells: the
#                logic that acts in the staircase) converting the 32-level staircase at typical;
#                prints the 32 codes
#   make test    unit tests (measurement code, the logic's Icarus self-check on its RTL and on its
#                synthesised netlist)
#   make logic   synthesise tf_logic (tf_convert + tf_cal; Yosys, sky130_fd_sc_hd) and write its
#                transistor netlist
#   make layout  draw the three slices 12-14 (layout/tf_slice3.py, gdstk) into build/layout/
#   make corners corners and mismatch: the whole sign-off, signoff run on every configuration in
#                signoff/ (every corner, mismatch samples, the drawn block extracted)
#   make tables  gm/ID tables of nfet_01v8 and pfet_01v8 (build/tables, from ngspice sweeps)
#   make cmp-offset  tf_cmp alone: input offset of 60 comparators with mismatch (seed 1) at tt,
#                ss_cold and ff_hot (tools/cmp_char.py, one ngspice run at a time; outside CI)
#   make check   the same as make corners
#   make model   the real-number model's bench at typical (signoff sim ... model --corner tt):
#                parameters from transistor runs, calibration with the logic's RTL in Icarus,
#                agreement with the transistors and SNDR; prints its figures
#   make model-step  the model's SNDR again with IIN updated at half the bench's step, on the
#                parameters of the last `make model`'s first sample (design review R8)
#   make crossings  each block's shortest bench once at the five crossing corners of
#                crossings/tatflash-crossings.toml (outside CI; results go in doc/crossings.md)
#   make datasheet-plots  the datasheet's PNGs in doc/ (tools/plot_datasheet.py) from the
#                whole sign-off's outputs in DATASHEET_FROM (default build/signoff/tatflash,
#                left by make corners), titled with DATASHEET_RUN; not run in CI
#   make flow    the logic (FLOW_TOP, default tf_logic; or tf_convert) through the stock
#                OpenROAD flow into build/flow/FLOW_TOP, timed at its slow and fast corners
#                (flow/run_flow.sh; the sign-off's bench `flow` runs the same script)
# PDK_ROOT must point at the kits (default /opt/pdk), FLOW_HOME at the flow (default
# /opt/orfs/flow).

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_TOP ?= tf_logic
PYTHON ?= python3
LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_PORTS := VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 CAL_START TRIM_WE \
  TRIM_ADDR3 TRIM_ADDR2 TRIM_ADDR1 TRIM_ADDR0 TRIM_WDATA2 TRIM_WDATA1 TRIM_WDATA0 \
  CODE3 CODE2 CODE1 CODE0 CAL_BUSY CAL_IDX3 CAL_IDX2 CAL_IDX1 CAL_IDX0 \
  $(foreach k,$(shell seq 44 -1 0),T$(k))
CONVERT_PORTS := VDDD VSSD CLK RST_N V14 V13 V12 V11 V10 V9 V8 V7 V6 V5 V4 V3 V2 V1 V0 \
  CODE3 CODE2 CODE1 CODE0 $(foreach k,$(shell seq 14 -1 0),RES$(k))
RTL := rtl/tf_convert.sv rtl/tf_cal.sv rtl/tf_logic.sv

.PHONY: all typ test logic tables slices layout corners check crossings flow datasheet-plots model model-step cmp-offset clean

all: logic

logic: build/logic/tf_logic.spice build/logic/tf_convert.spice

build/logic/sc_hd_tt.lib:
	mkdir -p build/logic
	test -f $(LIB) || { echo "missing Liberty: $(LIB)"; exit 1; }
	ln -sfn $(LIB) $@

build/logic/tf_logic.v: $(RTL) tools/synth_logic.ys tools/synth_map.ys tools/enable_flops.v build/logic/sc_hd_tt.lib
	yosys -q -l build/logic/synth.log -s tools/synth_logic.ys

build/logic/tf_logic.spice: build/logic/tf_logic.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/logic/tf_logic.v $@ --ports "$(LOGIC_PORTS)"

# tf_convert alone: the logic that acts in the staircase deck (benches/tf_logic_convert_only.inc)
build/logic/tf_convert.v: rtl/tf_convert.sv tools/synth_convert.ys tools/synth_map.ys tools/enable_flops.v build/logic/sc_hd_tt.lib
	yosys -q -l build/logic/synth_convert.log -s tools/synth_convert.ys

build/logic/tf_convert.spice: build/logic/tf_convert.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/logic/tf_convert.v $@ --ports "$(CONVERT_PORTS)"

layout: build/layout/tf_slice3.gds

build/layout/tf_slice3.gds: layout/tf_slice3.py cells/tf_cmp.spice cells/tf_trim.spice cells/tf_branch.spice cells/tf_refunit.spice
	$(PYTHON) layout/tf_slice3.py $@

tables:
	$(PYTHON) tools/gmid.py build/tables

cmp-offset:
	for c in tt ss_cold ff_hot; do $(PYTHON) tools/cmp_char.py offset $$c --n 60 --seed 1 || exit 1; done

# cells/tf_slices.spice is generated and committed; this remakes it from its generator.
slices:
	$(PYTHON) tools/gen_slices.py cells/tf_slices.spice

typ: logic layout
	signoff sim signoff/tatflash.toml staircase --corner tt
	@grep -h '^codes' build/signoff/tatflash.sim.staircase/spec/staircase/tt/post.log

# the model's rows run 5 mismatch samples at each corner: one run folder a sample
MODEL_RUNS := build/signoff/tatflash.sim.model/spec/model

model: layout
	signoff sim signoff/tatflash.toml model --corner tt
	@for d in $(MODEL_RUNS)/tt_sample_*; do echo "== $$d"; \
	  grep -hE '^(agree_lsb|sndr_db|sfdr_db|enob|sndr_nyq_db|sfdr_nyq_db|sndr_static_db|inl_model_lsb|dnl_model_lsb|line_err_lsb|noise_ua|q_max_uans|t0_max_ns|trec_max_ns) =' $$d/command.log; done

model-step:
	$(PYTHON) benches/model.py --step-check $(MODEL_RUNS)/tt_sample_1

test: logic
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh build/logic
	bash tests/logic/run_gl.sh build/logic

corners: logic layout
	@st=0; for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg || st=1; done; exit $$st

check: corners

flow:
	flow/run_flow.sh $(FLOW_TOP)

DATASHEET_FROM ?= build/signoff/tatflash
DATASHEET_RUN ?= whole run of $(shell git rev-parse --short HEAD)
datasheet-plots: layout
	$(PYTHON) tools/plot_datasheet.py --run "$(DATASHEET_RUN)" \
	  $(foreach d,$(DATASHEET_FROM),--from $(d)) --gds build/layout/tf_slice3.gds --out doc

# corner:temperature pairs of crossings/tatflash-crossings.toml
CROSSINGS := ff_cold_lowv:-10 ff_hot_lowv:100 ss_hot_highv:100 ff_rc_high:100 ss_rc_low:-10
CROSS_CFG := crossings/tatflash-crossings.toml

crossings: logic layout
	@st=0; for ct in $(CROSSINGS); do c=$${ct%%:*}; t=$${ct#*:}; \
	  for b in stability "delay --at temp=$$t" staircase "startup --at temp=$$t --samples 2"; do \
	    n=$${b%% *}; \
	    signoff sim $(CROSS_CFG) $$b --corner $$c -j 2 --out build/cross/$${n}_$$c \
	      || { echo "crossings: $$n at $$c missed a row or failed (build/cross/$${n}_$$c)"; st=1; }; \
	  done; \
	done; exit $$st

clean:
	rm -rf build
