# fencephase build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/fp_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist

# netlist the leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem $(XSCHEM_FLAGS) -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

clean:
	rm -rf build
