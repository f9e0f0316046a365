# Leotrim ADC: build and test entry points.
#   make sequencer   Verilator model of the calibration sequencer for ngspice's d_cosim:
#                    build/rtl/cal_sequencer.so (out-of-tree, never committed)
#   make test        Python model, sine fit and RTL tests

PYTHON  ?= python3
NGSPICE ?= ngspice
BUILD   := build/rtl
RTL_SEQ := rtl/cal_sequencer.sv

# ngspice's Verilator shim (verilator_shim.cpp and its ngspice/ headers), installed beside ngspice:
# PREFIX/bin/ngspice -> PREFIX/share/ngspice/scripts/src.
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)

.PHONY: all sequencer test clean-rtl
all: sequencer

sequencer: $(BUILD)/cal_sequencer.so

# The installed shim tests output bits with (1 << i), an int shift: bits 31..36 of the 37-bit
# out_vec read wrong. The build copies the shim into $(BUILD)/shim and widens that shift to 64 bits,
# then points vlnggen at the copy through $sourcepath in a .spiceinit of the build folder.
# vlnggen names the library after a .v source, so the .sv is copied as cal_sequencer.v
# (Verilator reads .v as SystemVerilog by default). -fpic comes from vlnggen; no -march flag.
$(BUILD)/cal_sequencer.so: $(RTL_SEQ) Makefile
	@test -n "$(NGSPICE_SHIM)" && test -f "$(NGSPICE_SHIM)/verilator_shim.cpp" || \
	  { echo "ngspice's verilator_shim.cpp not found: set NGSPICE_SHIM"; exit 1; }
	rm -rf $(BUILD)
	mkdir -p $(BUILD)/shim
	cp -r $(NGSPICE_SHIM)/. $(BUILD)/shim/
	sed -i 's/(1 << /((uint64_t)1 << /g' $(BUILD)/shim/verilator_shim.cpp
	@! grep -n '(1 << ' $(BUILD)/shim/verilator_shim.cpp
	cp $(RTL_SEQ) $(BUILD)/cal_sequencer.v
	echo 'set sourcepath = ( $(CURDIR)/$(BUILD)/shim $$sourcepath )' > $(BUILD)/.spiceinit
	cd $(BUILD) && $(NGSPICE) vlnggen cal_sequencer.v > vlnggen.log 2>&1; \
	  status=$$?; tail -3 vlnggen.log; test $$status -eq 0
	@grep -q "$(CURDIR)/$(BUILD)/shim/verilator_shim.cpp" $(BUILD)/vlnggen.log || \
	  { echo "vlnggen did not build with the patched shim"; exit 1; }
	@test -f $@ || { echo "vlnggen made no $@"; exit 1; }
	@echo "built $@"

test:
	$(PYTHON) -m pytest -q tests

clean-rtl:
	rm -rf $(BUILD)
