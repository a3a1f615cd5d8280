# lavender-quad: the front door.
#   make netlist                          leaf cells (xschem) -> build/xschem/*.spice
#   make osc CORNER=tt TEMP=25 CODE=64    whole circuit in ngspice: f, phase, THD, amplitudes, supply current
#   make trim CORNER=ff                   the production search (SystemVerilog in d_cosim): code to fuse, its f
#   make test                             the measurement's tests and the logic test
#   make signoff                          the whole sign-off run (signoff/lavender_quad.toml)
# signoff (a tool the project needs, on PATH) runs the benches; its verdict is its last line.

CORNER ?= tt
TEMP   ?= 25
CODE   ?= 64
PYTHON ?= python3
CONFIG := signoff/lavender_quad.toml
LEAVES := lq_bias lq_cdu lq_zstage lq_ota1 lq_ota2 lq_outmirror lq_squarer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist osc trim test test-python test-logic signoff clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

osc: netlist
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0 --at temp=$(TEMP) --at code=$(CODE)

trim: netlist
	signoff sim $(CONFIG) trim --corner $(CORNER)

test: test-python test-logic

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test-logic:
	$(MAKE) -C tests/logic ROOT=$(CURDIR)

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
