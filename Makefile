# dsadc build

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

RTL_BUILD := build/rtl
CTRL      := rtl/dsadc_ctrl.sv

# Python packages in a virtual environment, first on the PATH of every recipe and bench
# A copy of the project (a planted fault's) reaches the original's environment through VENV.
VENV            ?= build/venv
VENV_PACKAGES   := gdstk cocotb pyyaml
export PATH     := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv plot-packages rtl layout lef netlists views pictures plots offset-plot model1024 conv64 crossings flow test test-rtl test-sequence test-bisect test-cocotb test-logic logic test-scripts clean clean-rtl

all: venv rtl layout lef netlists

# Create the environment once; make clean keeps it
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet $(VENV_PACKAGES)
	touch $@

# Controller and offset search images for d_cosim
rtl: $(RTL_BUILD)/dsadc_ctrl.vvp $(RTL_BUILD)/bisect.vvp

$(RTL_BUILD)/dsadc_ctrl.vvp: rtl/dsadc_ctrl_cosim.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s dsadc_ctrl_cosim -o $@ $^

# The offset bench's search shares the controller's image
$(RTL_BUILD)/bisect.vvp: benches/bisect.sv rtl/dsadc_ctrl_cosim.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s bisect_cosim -o $@ $^

# Drawn core, with the devices from Magic's generators
layout: venv
	python3 layout/draw.py

# The leaves as Magic extracts them (signoff extract, each with its own configuration), and the same
# with their parallel transistors merged, which the dsadc configuration simulates; run after layout
LEAVES   := bias integrator preamp latch
NETLISTS := build/netlists
netlists: venv
	@mkdir -p $(NETLISTS)
	@for cell in $(LEAVES); do \
	  signoff extract signoff/$$cell.toml $$cell --to build/extracted --out build/extract/$$cell \
	    > build/extract.$$cell.log 2>&1 || { cat build/extract.$$cell.log; exit 1; }; \
	  python3 scripts/merge_parallel.py build/extracted/$$cell.spice $(NETLISTS)/$$cell.spice || exit 1; \
	done

# Views for placing the macro and the controller
VIEWS        := build/views
FLOW_RESULTS := build/flow/results/sky130hd/dsadc_ctrl/base
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MACRO_PINS   := 19

# The macro's LEF abstract, written by Magic from its pin labels
lef: layout
	@mkdir -p $(VIEWS)
	cp build/gds/dsadc.gds $(VIEWS)/dsadc.gds
	cd $(VIEWS) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > magic_lef.log 2>&1
	@pins=$$(grep -c '^ *PIN ' $(VIEWS)/dsadc.lef); [ "$$pins" -eq $(MACRO_PINS) ] || \
	  { echo "dsadc.lef has $$pins pins, not $(MACRO_PINS)"; exit 1; }

views: lef $(FLOW_RESULTS)/6_final.gds
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow generate_abstract > $(VIEWS)/abstract.log 2>&1
	cp $(FLOW_RESULTS)/6_final.gds $(VIEWS)/dsadc_ctrl.gds
	cp $(FLOW_RESULTS)/dsadc_ctrl.lef $(VIEWS)/dsadc_ctrl.lef
	@ls -l $(VIEWS)/*.gds $(VIEWS)/*.lef

# The flow's result, when no flow run has left one
$(FLOW_RESULTS)/6_final.gds:
	python3 benches/flow.py

# Layout pictures for the documents, with KLayout's Python module
PYTHON_EXE ?= python3

pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/integrator.gds doc/integrator.png build/gds/preamp.gds doc/preamp.png \
	  build/gds/dsadc.gds doc/dsadc.png

# matplotlib joins the environment only for the plots, which CI does not draw
plot-packages: venv
	@python3 -c 'import matplotlib' 2>/dev/null || $(VENV)/bin/python3 -m pip install --quiet matplotlib

# Datasheet plots from the model bench of a whole sign-off run and one waveform run
MODEL_RUN ?= build/signoff/dsadc/spec/model

plots: rtl plot-packages netlists
	signoff sim signoff/dsadc.toml waveform --corner tt --out build/plots/waveform
	python3 scripts/datasheet_plots.py --models $(MODEL_RUN) --waveform build/plots/waveform/spec/waveform/tt/waveform.dat

# The offsets over mismatch with and without auto-zero, from a whole sign-off run
OFFSET_RUN    ?= build/signoff/dsadc/spec/offset
OFFSET_AZ_RUN ?= build/signoff/dsadc/spec/offset_az

offset-plot: plot-packages
	python3 scripts/datasheet_plots.py --offsets $(OFFSET_RUN) $(OFFSET_AZ_RUN)

# The model bench with its 1024-count comparison on transistors, outside CI
model1024: rtl netlists
	signoff sim signoff/dsadc.toml model1024 --corner tt --out build/model1024

# Crossings of the supply, temperature and passive ranges, outside CI; the last line runs each
# corner's process and passives at 85 C and both supply ends, the noise_hot row's cases
CROSSING_CORNERS := ff_low_supply_hot,ss_high_supply_cold,tt_passives_low,tt_passives_high,ss_low_supply_hot,ff_high_supply_cold
STRING_CORNERS   := ss_cold_string_long,ff_hot_string_short
CROSSING_CORES   ?= 4
# the cold crossings at which a power-up from zero is slowest to bias the preamplifier
COLD_CORNERS     := tt_cold,ff_low_supply_cold,sf_low_supply_cold,fs_low_supply_cold

crossings: rtl layout netlists
	@mkdir -p build/crossings
	sed 's/l=50.72/l={50.72*string_scale}/' analog/rstring.spice > build/crossings/rstring.spice
	@grep -q string_scale build/crossings/rstring.spice || { echo "the string's segment length was not found"; exit 1; }
	sed -E 's#^\.include (tgate|cint|ctrim|opamp)\.spice#.include ../../analog/\1.spice#' analog/integrator.spice > build/crossings/integrator.spice
	@test $$(grep -c '^\.include \.\./\.\./analog/' build/crossings/integrator.spice) -eq 4 || { echo "the integrator's includes were not found"; exit 1; }
	signoff sim crossings/crossings.toml startup loop comparator noise conv64 --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) --out build/crossings/blocks
	signoff sim crossings/crossings.toml powerup startup --corner $(COLD_CORNERS) -j $(CROSSING_CORES) --out build/crossings/cold
	signoff sim crossings/string.toml conv64 loop --corner $(STRING_CORNERS) -j $(CROSSING_CORES) --out build/crossings/string
	signoff sim crossings/macro.toml conv64 --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) --out build/crossings/macro
	signoff sim signoff/dsadc.toml noise comparator --corner tt,ss_cold,ff_hot --at temp=85 --at vdd=1.62,1.98 -j $(CROSSING_CORES) --out build/crossings/hot

# Controller through the stock OpenROAD flow, timed at the slow and fast corners
flow: venv
	python3 benches/flow.py

# Controller tests in Icarus
$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $* -o $@ $^

test-rtl: $(RTL_BUILD)/reset_test.vvp
	$(VVP) -n $<

test-sequence: $(RTL_BUILD)/sequence_test.vvp
	$(VVP) -n $<

$(RTL_BUILD)/bisect_test.vvp: tests/rtl/bisect_test.sv benches/bisect.sv rtl/dsadc_ctrl_cosim.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s bisect_test -o $@ $^

test-bisect: $(RTL_BUILD)/bisect_test.vvp
	$(VVP) -n $<

# Controller bench around the converter model, in Icarus through cocotb
test-cocotb: venv
	python3 tests/cocotb/run.py

test-logic: test-rtl test-sequence test-bisect test-cocotb

# Logic rows: the reset test, then the bench, each run even when the other fails
# The bench's mismatches are left to its failures figure, so that the row judges them.
# The reset test's image comes first, because the recipe runs $<.
logic: $(RTL_BUILD)/reset_test.vvp venv
	@status=0; \
	$(VVP) -n $< || status=1; \
	python3 tests/cocotb/run.py --figures || status=1; \
	exit $$status

clean-rtl:
	rm -rf $(RTL_BUILD)

# Measurement script tests
test-scripts: venv
	python3 -m unittest discover -s tests -p 'test_*.py' -v

test: test-logic test-scripts

clean: clean-rtl
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

# Four 64-count conversions at typical, printing their codes
conv64: rtl netlists
	signoff sim signoff/dsadc.toml conv64 --corner tt
	@grep -E '^code' build/signoff/dsadc.sim.conv64/spec/conv64/tt/run.log
