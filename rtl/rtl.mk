# Slice logic: lane d_cosim library, lint and Icarus compile

RTL_SOURCES := rtl/reset_sync.sv rtl/deserializer.sv rtl/bbpd.sv rtl/loop_filter.sv \
	rtl/thermometer.sv rtl/freq_counter.sv rtl/watchdog.sv rtl/prbs_checker.sv \
	rtl/prbs_generator.sv rtl/registers.sv rtl/ctle_adapt.sv rtl/sequencer.sv rtl/gayle_logic.sv rtl/lane_logic.sv
RTL_MODULES := $(basename $(notdir $(RTL_SOURCES)))
LANE_SOURCES := rtl/reset_sync.sv rtl/deserializer.sv rtl/bbpd.sv rtl/loop_filter.sv \
	rtl/thermometer.sv rtl/lane_logic.sv
RTL_BUILD := build/rtl
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: cosim rtl-sources rtl-lint rtl-iverilog gayle-logic-iverilog

cosim: $(RTL_BUILD)/lane_logic.so

# The installed verilator_shim.cpp tests output bits with (1 << i), an int shift that reads
# the wrong bits of out_vec from bit 31 up. We build with a copy that shifts 1ULL and point
# vlnggen at it through sourcepath. vlnggen only names its output after a .v source, so with
# .sv sources it writes ".so", which we rename. The compiler lines are the proof that the
# shim was used, so make's -s must not reach the inner make that prints them.
$(RTL_BUILD)/lane_logic.so: $(LANE_SOURCES) rtl/rtl.mk
	rm -rf $(RTL_BUILD)/shim $(RTL_BUILD)/vlnggen $@
	mkdir -p $(RTL_BUILD)/shim $(RTL_BUILD)/vlnggen
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(RTL_BUILD)/shim/verilator_shim.cpp
	! grep -n '1 << ' $(RTL_BUILD)/shim/verilator_shim.cpp
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(RTL_BUILD)/shim/
	ln -s $(NGSPICE_SCRIPTS)/src/ngspice $(RTL_BUILD)/shim/ngspice
	printf 'set sourcepath = ( %s $$sourcepath )\n' $(abspath $(RTL_BUILD)/shim) > $(RTL_BUILD)/vlnggen/.spiceinit
	cd $(RTL_BUILD)/vlnggen && MAKEFLAGS= ngspice vlnggen -- --top-module lane_logic $(abspath $(LANE_SOURCES)) \
		< /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	grep -q -- '-I$(abspath $(RTL_BUILD)/shim)' $(RTL_BUILD)/vlnggen/vlnggen.log \
		|| { cat $(RTL_BUILD)/vlnggen/vlnggen.log; echo "vlnggen did not use the patched shim"; exit 1; }
	test -f $(RTL_BUILD)/vlnggen/.so || { cat $(RTL_BUILD)/vlnggen/vlnggen.log; exit 1; }
	mv $(RTL_BUILD)/vlnggen/.so $@

rtl-sources:
	@echo $(RTL_SOURCES)

rtl-lint:
	@set -e; for module in $(RTL_MODULES); do \
		echo "lint $$module"; \
		verilator --lint-only -Wall --top-module $$module $(RTL_SOURCES); \
	done

rtl-iverilog:
	@mkdir -p $(RTL_BUILD)/iverilog
	@set -e; for module in $(RTL_MODULES); do \
		echo "iverilog $$module"; \
		iverilog -g2012 -Wall -s $$module -o $(RTL_BUILD)/iverilog/$$module.vvp $(RTL_SOURCES); \
	done

# The top for the logic bench
gayle-logic-iverilog: $(RTL_BUILD)/iverilog/gayle_logic.vvp

$(RTL_BUILD)/iverilog/gayle_logic.vvp: $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p $(RTL_BUILD)/iverilog
	iverilog -g2012 -Wall -s gayle_logic -o $@ $(RTL_SOURCES)
