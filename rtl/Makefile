# lq_trim_sar: lint, synthesis check and the Icarus image for the d_cosim demo.
# Outputs go to $(ROOT)/build/rtl.
#   make lint    Verilator --lint-only -Wall, the product module and the wrapper
#   make synth   Yosys (read_slang) synth -top lq_trim_sar; prints the cell count
#   make cosim   $(ROOT)/build/rtl/lq_trim_sar_cosim.vvp, the image that
#                benches/sar_cosim_demo.sp loads (the deck also rebuilds it itself)
#   make test    the logic test, tests/logic

ROOT     ?= $(abspath ..)
BUILD    := $(ROOT)/build/rtl
IVERILOG ?= iverilog

.PHONY: all lint synth cosim test

all: lint synth cosim test

lint:
	verilator --lint-only -Wall lq_trim_sar.sv
	verilator --lint-only -Wall --top-module lq_trim_sar_cosim lq_trim_sar_cosim.sv lq_trim_sar.sv

synth: | $(BUILD)
	yosys -q -l $(BUILD)/lq_trim_sar_synth.log \
	  -p 'read_slang lq_trim_sar.sv; synth -top lq_trim_sar; tee -o $(BUILD)/lq_trim_sar_stat.txt stat'
	@cat $(BUILD)/lq_trim_sar_stat.txt

cosim: $(BUILD)/lq_trim_sar_cosim.vvp

$(BUILD)/lq_trim_sar_cosim.vvp: lq_trim_sar_cosim.sv lq_trim_sar.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s lq_trim_sar_cosim lq_trim_sar_cosim.sv lq_trim_sar.sv

test:
	$(MAKE) -C $(ROOT)/tests/logic ROOT=$(ROOT)

$(BUILD):
	mkdir -p $@
