# ----------------------------------------------------------------------------
# rtl.mk  Lint, reset test and synthesis check of the logic
# ----------------------------------------------------------------------------
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_TOP     := halm_logic
RTL_BUILD   := build/rtl

.PHONY: lint reset-test synth-check

lint:
	verilator --lint-only --quiet -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

$(RTL_BUILD)/reset_test.vvp: benches/logic/reset_test.sv $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -s reset_test -o $@ benches/logic/reset_test.sv $(RTL_SOURCES)

# prints unknown_outputs only
reset-test: $(RTL_BUILD)/reset_test.vvp
	@vvp -n $<

# fails on any latch that synthesis infers
synth-check:
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p 'read_slang $(RTL_SOURCES) --top $(RTL_TOP); synth -top $(RTL_TOP); stat; select -assert-none t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_* t:$$dlatch t:$$adlatch'
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | tail -n 1 | awk '{print "cells = " $$1}'
