# Logic test of lq_trim_sar: Icarus Verilog against the behavioural oscillator
# lq_osc_model. Builds into $(ROOT)/build/rtl. 'make' prints each case and
# 'failures = N'; it fails (non-zero) if the bench could not run to the end
# (compile error, time-out, X on code, DONE never rising, no summary line) or if a
# case misses that known_misses.txt does not list.

ROOT     ?= $(abspath ../..)
BUILD    := $(ROOT)/build/rtl
IVERILOG ?= iverilog
VVP      ?= vvp
TIMEOUT  ?= 600

SRC := $(ROOT)/rtl/lq_trim_sar.sv lq_osc_model.sv tb_lq_trim_sar.sv
TB  := $(BUILD)/tb_lq_trim_sar.vvp
LOG := $(BUILD)/tb_lq_trim_sar.log

.PHONY: test clean

test: $(TB)
	@timeout $(TIMEOUT) $(VVP) -n $(TB) > $(LOG); st=$$?; cat $(LOG); \
	if ! grep -q '^failures = ' $(LOG) || ! grep -q '^cases = ' $(LOG); then \
	  echo 'ERROR: the bench did not print its summary'; exit 1; fi; \
	[ $$st -eq 0 ] || exit $$st; \
	python3 misses.py $(LOG) known_misses.txt

$(TB): $(SRC) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_lq_trim_sar $(SRC)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(TB) $(LOG)
