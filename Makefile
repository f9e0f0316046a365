# Leotrim ADC: build and test entry points.
#   make sequencer   Verilator model of the calibration sequencer for ngspice's d_cosim:
#                    build/rtl/cal_sequencer.so (out-of-tree, never committed)
#   make layout      the drawn CDAC array: build/layout/cdac_array.gds from layout/cdac_array.py (never committed)
#   make test        the tests: pytest, then signoff run on every configuration in signoff/, then the pending list
#   make crossings   each block's shortest bench at the crossing corners (outside CI and make test):
#                    tools/crossings.py, results in build/crossings/results.md (its --doc RUN writes
#                    them into doc/crossings.md)
#   make convert     the main job: the whole ADC at typical (calibration, 32 conversions of the sine),
#                    printing the calibration codes, the 32 codes and code_err_lsb

PYTHON  ?= python3
NGSPICE ?= ngspice
BUILD   := build/rtl
RTL_SEQ := rtl/cal_sequencer.sv

# ngspice's Verilator shim (verilator_shim.cpp and its ngspice/ headers), installed beside ngspice:
# PREFIX/bin/ngspice -> PREFIX/share/ngspice/scripts/src.
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)

.PHONY: all sequencer layout test convert crossings clean-rtl
all: sequencer layout

# The drawn CDAC array with the offset trim's capacitors. The script reads its groups from
# ip/gen_cdac_array.py (which reads ip/gen_cdac_half.py and ip/trim_design.py); the schematic it is
# checked against is ip/cdac_array.sp.
KLAYOUT ?= klayout
GDS := build/layout/cdac_array.gds
layout: $(GDS)
$(GDS): layout/cdac_array.py ip/gen_cdac_array.py ip/gen_cdac_half.py ip/trim_design.py
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/cdac_array.py
	@test -s $@ || { echo "layout/cdac_array.py wrote no $@"; exit 1; }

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

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

test: sequencer layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/cdac_array.toml -j $(JOBS)
	$(SIGNOFF) run signoff/leotrim.toml -j $(JOBS)
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

convert: sequencer layout
	$(SIGNOFF) sim signoff/leotrim.toml adc_convert --corner tt_1p20V_27C --out build/convert
	@grep -h -E "^# CALSEQ|^code_[0-9]+ =|^code_err_lsb|^power_uw|^cal_done_ns|^cal_err|^trim_code|^conversions_completed" build/convert/spec/adc_convert/tt_1p20V_27C/run.log

# The crossing corners (benches/crossings.corners.toml) through benches/crossings.toml and
# benches/crossings_array.toml, two simulations at a time; not part of make test
crossings: sequencer layout
	$(PYTHON) tools/crossings.py

clean-rtl:
	rm -rf $(BUILD)
