# Boctide build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
CELL_BENCHES := $(basename $(notdir $(wildcard benches/cells/*.sp)))
# cell decks whose readings a script of the same name in benches/ judges
SCRIPTED_BENCHES := phase_check
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt

.PHONY: all setup netlist layout extract layout-plot loop parameters test logic signoff cells standby wake trim-ends bias-crossings crossings comp-crossings comp-seeds plots compare-schematics flow clean

all: loop

# Python packages, once per requirements change
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p build
	@echo "install the Python packages of requirements.txt"
	python3 -m pip install -q -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@test -s $@ && grep -q '^.subckt $* ' $@ || (echo "no subcircuit $* in $@"; exit 1)

# Drawn cells, Magic in batch; a script that stops early leaves no GDS and fails the target
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/div2.gds build/gds/div2_bias.gds

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	@echo "layout $*"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ </dev/null >build/gds/$*.log 2>&1 || (cat build/gds/$*.log; exit 1)
	@if grep -q '^Error' build/gds/$*.log || [ ! -s $@ ]; then cat build/gds/$*.log; rm -f $@; echo "layout/$*.tcl failed"; exit 1; fi

# Extracted netlists of the drawn cells, which runs outside sign-off simulate
extract: layout
	signoff extract signoff/div2.toml

# Picture of the drawn divider for the README
layout-plot: layout
	$(PYTHON_EXE) doc/layout_div2.py build/gds/div2.gds doc/layout_div2.png

# Closed loop at one corner, with the bench's progress shown as it runs
loop: setup netlist layout
	@bash benches/follow.sh loop $(CORNER)

# model parameters at the three corners, three runs at once
PARAMETER_JOBS ?= 3
PARAMETER_SETS := $(foreach corner,tt ss ff,build/parameters/$(corner)/parameters.json)

parameters: setup netlist extract
	@rm -f $(PARAMETER_SETS)
	-@$(MAKE) --no-print-directory -k -j$(PARAMETER_JOBS) $(PARAMETER_SETS)
	python3 benches/parameters.py --merge $(PARAMETER_SETS) --output model/corners.json

build/parameters/%/parameters.json:
	@mkdir -p $(dir $@)
	SIGNOFF_CORNER=$* SIGNOFF_DIR=$(dir $@) python3 benches/parameters.py >$(dir $@)figures.txt 2>$(dir $@)progress.txt

test: setup netlist extract
	python3 -m pytest -q tests
	python3 tests/logic/run.py

# Logic: Icarus reset, count and standby tests, Verilator lint, Yosys latch check, then the
# cocotb cases around the loop model (PARAMETERS gives another parameter file)
logic: setup
	python3 tests/logic/run.py
	python3 tests/logic/bench.py $(if $(PARAMETERS),--parameters $(PARAMETERS))

signoff: setup netlist layout
	signoff run signoff/boctide.toml

# Every cell bench at one corner, outside sign-off
cells: setup netlist extract
	@for bench in $(CELL_BENCHES); do \
	  echo "== $$bench ($(CORNER))"; \
	  case " $(SCRIPTED_BENCHES) " in \
	    *" $$bench "*) SIGNOFF_CORNER=$(CORNER) python3 benches/$$bench.py || exit 1 ;; \
	    *) SIGNOFF_CORNER=$(CORNER) python3 benches/deck.py benches/cells/$$bench.sp || exit 1 ;; \
	  esac; \
	done

# Supply power in standby and powered down, on the transistors at one corner
standby: setup netlist extract
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/dev/standby/$(CORNER) python3 benches/deck.py benches/standby.sp

# Standby and wake on the whole transistor loop at the three corners, three runs at once
WAKE_JOBS ?= 3
WAKE_RUNS := $(foreach corner,tt ss ff,build/wake/$(corner)/figures.txt)

wake: setup netlist extract
	@rm -f $(WAKE_RUNS)
	-@$(MAKE) --no-print-directory -k -j$(WAKE_JOBS) $(WAKE_RUNS)
	python3 benches/wake.py --summary $(WAKE_RUNS)

build/wake/%/figures.txt:
	@mkdir -p $(dir $@)
	@echo "wake at $*, progress in $(dir $@)progress.txt"
	@SIGNOFF_CORNER=$* SIGNOFF_DIR=$(dir $@) python3 benches/wake.py >$(dir $@)run.txt 2>$(dir $@)progress.txt \
	  && mv $(dir $@)run.txt $@ || (tail -3 $(dir $@)progress.txt; exit 1)

# Trim search at both temperature ends of every corner, at the power-up and chosen bands
trim-ends: setup netlist extract
	python3 benches/trim_ends.py

# Bias wake at the 24 crossings of process, supply, temperature and passives
bias-crossings: setup netlist extract
	python3 benches/bias_wake_crossings.py

# Each block's shortest bench at the crossings of the supply, temperature, process and passives
# ranges, three runs at once, into build/crossings/
crossings: setup netlist extract
	python3 benches/crossings.py

# Comparator decks at the eight crossings and the range ends, one run at a time (COMP_BENCHES
# names them, from comp_window, comparator_levels and comp_offset)
COMP_BENCHES ?= comp_window comparator_levels

comp-crossings: setup netlist extract
	python3 benches/comp_crossings.py $(COMP_BENCHES)

# Offsets of the three comparators at 12 mismatch seeds, slow, cold and low supply
comp-seeds: setup netlist extract
	python3 benches/comp_seeds.py

# Datasheet plots at tt, running the blocks and loop benches first where no run of them is there

plots: setup netlist layout
	@for bench in blocks loop; do \
	  if [ ! -e build/signoff/boctide.sim.$$bench/spec/$$bench/tt/command.log ] && \
	     [ ! -e build/signoff/boctide/spec/$$bench/tt/command.log ]; then \
	    echo "no $$bench run at tt, running signoff sim signoff/boctide.toml $$bench --corner tt"; \
	    signoff sim signoff/boctide.toml $$bench --corner tt || exit 1; \
	  fi; \
	done
	python3 doc/plots.py

# Logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
flow:
	python3 flow/run.py

# Netlists of the schematics at BASE against the working tree's, device for device
BASE ?= 5a20d65

compare-schematics: netlist
	@mkdir -p build/compare/cells build/compare/netlist $(HOME)/.xschem
	@status=0; for cell in $(CELLS); do \
	  if ! git cat-file -e $(BASE):cells/$$cell.sch 2>/dev/null; then \
	    echo "$$cell: new since $(BASE), no netlist there to compare"; continue; \
	  fi; \
	  git show $(BASE):cells/$$cell.sch >build/compare/cells/$$cell.sch || exit 1; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/compare/netlist -N $$cell.spice build/compare/cells/$$cell.sch >build/compare/netlist/$$cell.log 2>&1 || exit 1; \
	  python3 sim/netlist_compare.py build/compare/netlist/$$cell.spice build/netlist/$$cell.spice || status=1; \
	done; exit $$status

clean:
	rm -rf build
