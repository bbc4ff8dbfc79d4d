# fencephase build

export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/fp_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/fp_*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout test signoff crossings clean

all: netlist ctrl_spice layout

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

# draw the core blocks, one Magic script each
layout: $(LAYOUTS) build/extracted/fp_varactor_rf.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

# extract the varactor and mark its units rfmode=1; the empty rf_netlist lets
# signoff extract run before the marked netlist exists
build/extracted/fp_varactor_rf.spice: build/layout/fp_varactor.gds layout/add_rfmode.py
	signoff extract signoff/fp_varactor.toml fp_varactor -D rf_netlist=
	$(PYTHON) layout/add_rfmode.py build/extracted/fp_varactor.spice $@

# shortest benches at the crossings outside the corners, recorded whatever they give
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_lowv_hot
CROSSING_BENCHES := hybrid varactor dac loop psrr sparams ripple step

crossings: all
	@mkdir -p doc/runs
	{ echo "# Written by make crossings: signoff sim crossings/fencephase_crossings.toml at $(CROSSINGS)"; \
	  signoff sim crossings/fencephase_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings 2>&1; \
	  echo "# exit status $$?"; } > doc/runs/crossings.txt
	@tail -3 doc/runs/crossings.txt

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
