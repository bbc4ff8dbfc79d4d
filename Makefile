# fencephase build

export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/fp_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist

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

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_DIR := build/cosim

.PHONY: logic flow cosim cosim_check

# run the logic benches
logic:
	bash tb/run_logic.sh

# run ORFS and OpenSTA in build/flow
flow:
	bash flow/run_flow.sh

# build the gate netlist and the Icarus image that d_cosim loads
cosim: $(COSIM_DIR)/fencephase_ctrl.vvp

$(COSIM_DIR)/fencephase_ctrl_gates.v: rtl/fencephase_ctrl.sv flow/gates.tcl
	@mkdir -p $(COSIM_DIR)
	TMPDIR=/tmp GATES_OUT=$@ yosys -q -c flow/gates.tcl -l $(COSIM_DIR)/gates.log >/dev/null
	@grep -q '^module fencephase_ctrl' $@ || { echo "$@ has no fencephase_ctrl"; exit 1; }

# Icarus cannot honour the cells' edge-sensitive ifnone paths, so the specify blocks are left out.
$(COSIM_DIR)/fencephase_ctrl.vvp: tb/fencephase_ctrl_cosim.sv $(COSIM_DIR)/fencephase_ctrl_gates.v
	iverilog -g2012 -gno-specify -s fencephase_ctrl_cosim -o $@ \
	    tb/fencephase_ctrl_cosim.sv $(COSIM_DIR)/fencephase_ctrl_gates.v \
	    $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v >$(COSIM_DIR)/iverilog.log 2>&1 \
	    || { cat $(COSIM_DIR)/iverilog.log; exit 1; }

# run the co-simulation example deck outside signoff, with $ROOT and vdd filled in
cosim_check: cosim
	sed -e '1a .param vdd=1.2' -e 's|\$$ROOT|$(CURDIR)|g' benches/ctrl_cosim_check.sp >$(COSIM_DIR)/ctrl_cosim_check.sp
	cd $(COSIM_DIR) && ngspice -b ctrl_cosim_check.sp >ctrl_cosim_check.log 2>&1 \
	    || { cat ctrl_cosim_check.log; exit 1; }
	@! grep -E '^Error' $(COSIM_DIR)/ctrl_cosim_check.log
	@grep -E '^code_after_update = [0-9]+$$' $(COSIM_DIR)/ctrl_cosim_check.log
	@test $$(grep -c -E '^code_after_update = [0-9]+$$' $(COSIM_DIR)/ctrl_cosim_check.log) -eq 7 \
	    || { echo "expected 7 code_after_update lines"; exit 1; }
