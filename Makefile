# Boctide build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlist loop parameters test signoff clean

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

# model parameters at the three corners, three runs at once
PARAMETER_JOBS ?= 3
PARAMETER_SETS := $(foreach corner,tt ss ff,build/parameters/$(corner)/parameters.json)

parameters: netlist
	@rm -f $(PARAMETER_SETS)
	-@$(MAKE) --no-print-directory -k -j$(PARAMETER_JOBS) $(PARAMETER_SETS)
	python3 benches/parameters.py --merge $(PARAMETER_SETS) --output model/corners.json

build/parameters/%/parameters.json:
	@mkdir -p $(dir $@)
	SIGNOFF_CORNER=$* SIGNOFF_DIR=$(dir $@) python3 benches/parameters.py >$(dir $@)figures.txt 2>$(dir $@)progress.txt

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/boctide.toml

clean:
	rm -rf build
