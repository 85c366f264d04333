# sirtdc_housekeeping_adc

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sample_switch dac_array dac_switch vcm_divider comparator tdc clock_gate
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

export PDK_ROOT PDK

.PHONY: all netlist layout pex layout-plot rtl synth model flow skip_table sim test review-r1 assist trace tolerance crossings converter-crossings converter-crossings-low-hot converter-crossings-low-cold converter-crossings-high-hot plots clean

all: netlist layout pex rtl synth model flow

# controller image for d_cosim
rtl: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/skip_table.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/sar_ctrl.sv

# controller on the kit's standard cells
synth: build/flow/sar_ctrl_synth.v

build/flow/sar_ctrl_synth.v: rtl/sar_ctrl.sv rtl/skip_table.svh flow/synth.tcl
	@mkdir -p build/flow
	yosys -q -l build/flow/synth.log -c flow/synth.tcl

# controller placed and routed by the OpenROAD flow, timed at the slow and fast libraries
FLOW_INPUTS := rtl/sar_ctrl.sv rtl/skip_table.svh flow/route.sh flow/config.mk flow/sar_ctrl.sdc \
	flow/make_tracks.tcl flow/fastroute.tcl flow/check.tcl flow/antenna.tcl
NUM_CORES ?= 2

flow: build/flow/sar_ctrl.v

build/flow/sar_ctrl.v: $(FLOW_INPUTS)
	NUM_CORES=$(NUM_CORES) sh flow/route.sh

# regenerate the committed skip table
skip_table:
	python3 rtl/gen_skip_table.py

# one typical conversion set: trim, five DC inputs, codes, decisions and TDC codes
sim: netlist pex rtl
	python3 -m benches.sim

# review runs outside the rows
review-r1: all
	signoff sim signoff/adc.toml review_r1 --corner tt
	cp build/signoff/adc.sim.review_r1/spec/review_r1/tt/r1_tdc_clear.png doc/

assist: all
	signoff sim signoff/adc.toml assist_compare --corner tt

# residue against TDC code at the extreme corners, and the converter's tolerance at each corner
trace: all
	signoff sim signoff/adc.toml converter_trace --corner ss_cold,ff_hot

tolerance: all
	signoff sim signoff/adc.toml tolerance_check --corner tt,ss_cold,ff_hot

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES := sample_switch_stress dac_settle vcm_divider_dc comparator_delay tdc_codes clock_gate_timing
crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_low,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/signoff/crossings

# the whole converter at the crossings of the supply and temperature ranges that no row runs,
# each process with its sign-off passives and the trim found at 1.2 V and 27 C held (the rows run
# ss at 1.08 V -40 C, ff at 1.32 V 85 C and every process at 1.32 V -40 C); outside CI, and
# make -j 3 runs the three groups side by side
CROSSINGS_OUT := build/signoff/converter_crossings
converter-crossings: converter-crossings-low-hot converter-crossings-low-cold converter-crossings-high-hot

converter-crossings-low-hot: all
	signoff sim signoff/adc.toml adc_dc --corner tt,ss_cold,ff_hot --at vdd=1.08 --at temp=85 -j 3 --out $(CROSSINGS_OUT)/low_hot

converter-crossings-low-cold: all
	signoff sim signoff/adc.toml adc_dc --corner tt,ff_hot --at vdd=1.08 --at temp=-40 -j 2 --out $(CROSSINGS_OUT)/low_cold

converter-crossings-high-hot: all
	signoff sim signoff/adc.toml adc_dc --corner tt,ss_cold --at vdd=1.32 --at temp=85 -j 2 --out $(CROSSINGS_OUT)/high_hot

# datasheet curves from the model benches: the core's decision time and TDC code at the three
# corners, the model's spectrum, code density and decisions
plots: all
	signoff sim signoff/adc.toml model_decisions --corner tt,ss_cold,ff_hot -j 3
	signoff sim signoff/adc.toml model_sndr --corner tt --samples 0
	signoff sim signoff/adc.toml model_linearity --corner tt --samples 0
	python3 benches/plot_datasheet.py

# the test command: every configuration in signoff/. The three runs go side by side, since the
# converter's is the longest by far and the drawn blocks' would otherwise wait before it; the
# converter's run prints as it goes, the blocks' logs are printed when all three have ended, and
# the target fails if any of them does
TEST_LOGS := build/test
test: all
	python3 -m pytest -q tests
	@mkdir -p $(TEST_LOGS)
	@rm -f $(TEST_LOGS)/*.log $(TEST_LOGS)/*.status
	@for name in comparator tdc; do \
	  ( signoff run signoff/$$name.toml > $(TEST_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(TEST_LOGS)/$$name.status ) & \
	done; \
	signoff run signoff/adc.toml; adc=$$?; \
	wait; \
	failed=0; [ $$adc = 0 ] || failed=1; \
	for name in comparator tdc; do \
	  echo "== signoff run signoff/$$name.toml"; cat $(TEST_LOGS)/$$name.log; \
	  status=$$(cat $(TEST_LOGS)/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "make test: signoff run signoff/$$name.toml ended with $$status"; failed=1; }; \
	done; \
	[ $$adc = 0 ] || echo "make test: signoff run signoff/adc.toml ended with $$adc"; \
	exit $$failed

netlist: $(NETLISTS)

# drawn leaves, from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LAYOUTS := build/layout/comparator.gds build/layout/tdc.gds

layout: $(LAYOUTS)

# one Magic run draws every cell
$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/core.log 2>&1
	test -s build/layout/comparator.gds
	test -s build/layout/tdc.gds

# extracted leaves for simulation, each device's fingers merged back into one instance
DRAWN := comparator tdc
pex: $(patsubst %,build/pex/%.spice,$(DRAWN))

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py
	@mkdir -p build/pex
	signoff extract layout/extract.toml $* >build/pex/$*.log 2>&1 || (cat build/pex/$*.log; false)
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# pictures of the drawn cells for the documentation
layout-plot: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/tdc.gds doc/tdc_layout.png

# netlist one leaf as a subcircuit
# xschem comments out the top-level .subckt line unless lvs_netlist is set, which also
# switches to the LVS device format, so the simulation netlist is uncommented here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

clean:
	rm -rf build

# the real-number model around the controller's RTL, compiled once
MODEL_SOURCES := model/sar_adc_model.sv model/model_bench.sv rtl/sar_ctrl.sv rtl/skip_table.svh
model: build/model/sar_adc_model

build/model/sar_adc_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing --sched-zero-delay -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Irtl --top-module model_bench \
	  --Mdir build/model/obj -o ../sar_adc_model model/sar_adc_model.sv rtl/sar_ctrl.sv \
	  model/model_bench.sv >build/model/verilator.log 2>&1 || (cat build/model/verilator.log; false)
