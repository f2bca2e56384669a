# Boctide build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlist loop test signoff clean

all: loop

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@test -s $@ && grep -q '^.subckt $* ' $@ || (echo "no subcircuit $* in $@"; exit 1)

loop: netlist
	signoff sim signoff/boctide.toml loop --corner tt

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/boctide.toml

clean:
	rm -rf build
