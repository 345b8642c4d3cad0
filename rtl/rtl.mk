# Hodra sequencer build

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/hodra_sequencer.sv
RTL_COSIM := $(RTL_BUILD)/hodra_sequencer_cosim.so
RTL_BENCH := $(RTL_BUILD)/hodra_sequencer_tb.vvp
RTL_RESET_BENCH := $(RTL_BUILD)/hodra_sequencer_reset_tb.vvp

.PHONY: rtl rtl-test

rtl: $(RTL_COSIM)

# compile the d_cosim library with Verilator, wrapper as the only top
# ngspice's vlnggen script names its output after the first source that ends in .v, and exits 0
# when Verilator fails, so the sources are linked under .v names and the library's presence decides.
$(RTL_COSIM): $(RTL_SOURCES) rtl/hodra_sequencer_cosim.sv rtl/rtl.mk
	rm -rf $(RTL_BUILD)/verilator $@
	@mkdir -p $(RTL_BUILD)/verilator
	$(foreach source,rtl/hodra_sequencer_cosim.sv $(RTL_SOURCES),ln -s $(abspath $(source)) $(RTL_BUILD)/verilator/$(basename $(notdir $(source))).v &&) true
	cd $(RTL_BUILD)/verilator && $(NGSPICE) vlnggen -- -sv -Wall --top-module hodra_sequencer_cosim \
	  hodra_sequencer_cosim.v $(basename $(notdir $(RTL_SOURCES))).v > vlnggen.log 2>&1 || true
	@test -s $(RTL_BUILD)/verilator/hodra_sequencer_cosim.so || { tail -n 30 $(RTL_BUILD)/verilator/vlnggen.log; exit 1; }
	mv $(RTL_BUILD)/verilator/hodra_sequencer_cosim.so $@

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
