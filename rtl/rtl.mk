# Hodra sequencer build

IVERILOG ?= iverilog
VVP ?= vvp

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/hodra_sequencer.sv
RTL_COSIM := $(RTL_BUILD)/hodra_sequencer.vvp
RTL_BENCH := $(RTL_BUILD)/hodra_sequencer_tb.vvp
RTL_RESET_BENCH := $(RTL_BUILD)/hodra_sequencer_reset_tb.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_COSIM)

# compile the d_cosim image, wrapper as the only top
$(RTL_COSIM): $(RTL_SOURCES) rtl/hodra_sequencer_cosim.sv rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s hodra_sequencer_cosim -o $@ $(RTL_SOURCES) rtl/hodra_sequencer_cosim.sv

$(RTL_BUILD)/%_tb.vvp: $(RTL_SOURCES) tests/rtl/%_tb.sv rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $*_tb -o $@ $(RTL_SOURCES) tests/rtl/$*_tb.sv

# run the member bench and the reset test
# The summary lines decide, because vvp exits 0 when a bench stops without reaching them.
rtl-test: $(RTL_BENCH) $(RTL_RESET_BENCH)
	$(VVP) -n $(RTL_BENCH) | tee $(RTL_BUILD)/hodra_sequencer_tb.log
	@tail -n 2 $(RTL_BUILD)/hodra_sequencer_tb.log | paste -sd ' ' | grep -Eqx 'failures = 0 members = 194' || \
	  { echo "rtl-test: sequencer bench failed"; exit 1; }
	$(VVP) -n $(RTL_RESET_BENCH) | tee $(RTL_BUILD)/hodra_sequencer_reset_tb.log
	@tail -n 1 $(RTL_BUILD)/hodra_sequencer_reset_tb.log | grep -Eqx 'unknown_outputs = 0' || \
	  { echo "rtl-test: sequencer reset test failed"; exit 1; }
