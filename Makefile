# fencephase build

export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/fp_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff clean

all: netlist ctrl_spice

# measurement tests
test:
	$(PYTHON) -m pytest -v tests

# the whole sign-off run
signoff: all
	signoff run signoff/fencephase.toml

# netlist the leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) spice/fp_coil.spice
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem $(XSCHEM_FLAGS) -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@ names a missing symbol"; exit 1; }

clean:
	rm -rf build

# fencephase_ctrl logic, flow and gate-level co-simulation

.PHONY: logic flow ctrl_spice

# run the logic benches
logic:
	bash tb/run_logic.sh

# run ORFS and OpenSTA in build/flow
flow:
	bash flow/run_flow.sh

# controller gates as kit cells for the whole-circuit benches
ctrl_spice: build/ctrl/fencephase_ctrl.spice

build/ctrl/fencephase_ctrl_gates.v: rtl/fencephase_ctrl.sv flow/gates.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp GATES_OUT=$@ yosys -q -c flow/gates.tcl -l build/ctrl/gates.log >/dev/null
	@grep -q '^module fencephase_ctrl' $@ || { echo "$@ has no fencephase_ctrl"; exit 1; }

build/ctrl/fencephase_ctrl.spice: build/ctrl/fencephase_ctrl_gates.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@
