# dsadc build

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

RTL_BUILD := build/rtl
CTRL      := rtl/dsadc_ctrl.sv

.PHONY: all rtl layout conv64 test test-rtl test-sequence test-logic test-scripts clean clean-rtl

all: rtl layout

# Controller image for d_cosim
rtl: $(RTL_BUILD)/dsadc_ctrl.vvp

$(RTL_BUILD)/dsadc_ctrl.vvp: rtl/dsadc_ctrl_cosim.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s dsadc_ctrl_cosim -o $@ $^

# Drawn core, with the devices from Magic's generators
layout:
	python3 layout/core.py

# Controller tests in Icarus
$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(CTRL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $* -o $@ $^

test-rtl: $(RTL_BUILD)/reset_test.vvp
	$(VVP) -n $<

test-sequence: $(RTL_BUILD)/sequence_test.vvp
	$(VVP) -n $<

test-logic: test-rtl test-sequence

clean-rtl:
	rm -rf $(RTL_BUILD)

# Measurement script tests
test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

test: test-logic test-scripts

clean: clean-rtl
	rm -rf build

# Four 64-count conversions at typical, printing their codes
conv64: rtl
	signoff sim signoff/dsadc.toml conv64 --corner tt
	@grep -E '^code' build/signoff/dsadc.sim.conv64/spec/conv64/tt/run.log
