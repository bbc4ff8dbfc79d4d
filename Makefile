# fencephase build

export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard xschem/fp_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/fp_*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout test signoff crossings model_params model_simulators plots clean

all: netlist ctrl_spice layout

# measurement tests
test: python_packages
	$(PYTHON) -m pytest -v tests

# the whole sign-off run
signoff: all python_packages
	signoff run signoff/fencephase.toml

# netlist the leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) spice/fp_coil.spice
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem $(XSCHEM_FLAGS) -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@ names a missing symbol"; exit 1; }

# the DAC's string and taps follow its tap table
build/xschem/fp_dac.spice build/layout/fp_dac.gds: spice/fp_dac_taps.txt

# draw the core blocks, one Magic script each
layout: $(LAYOUTS) build/extracted/fp_varactor_rf.spice build/extracted/fp_dac_lumped.spice

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/rhigh_layers.py layout/rppd_extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

# extract the varactor and mark its units rfmode=1; the empty rf_netlist lets
# signoff extract run before the marked netlist exists
build/extracted/fp_varactor_rf.spice: build/layout/fp_varactor.gds layout/add_rfmode.py
	signoff extract signoff/fp_varactor.toml fp_varactor -D rf_netlist=
	$(PYTHON) layout/add_rfmode.py build/extracted/fp_varactor.spice $@

# extract the DAC and fold each rppd body node into its unit's ends
build/extracted/fp_dac_lumped.spice: build/layout/fp_dac.gds layout/dac_body_nodes.py
	signoff extract signoff/fp_dac.toml fp_dac
	$(PYTHON) layout/dac_body_nodes.py build/extracted/fp_dac.spice $@

# shortest benches of both products at the crossings outside the corners, recorded whatever they give
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_lowv_hot
CROSSING_BENCHES := hybrid varactor dac loop psrr sparams ripple step cascade ripple2 step2

crossings: all python_packages
	@mkdir -p doc/runs
	{ echo "# Written by make crossings: signoff sim crossings/fencephase_crossings.toml at $(CROSSINGS)"; \
	  signoff sim crossings/fencephase_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings 2>&1; \
	  echo "# exit status $$?"; \
	  echo "# fencephase2 with two mismatch seeds, each drawing both stages apart"; \
	  signoff sim crossings/fencephase_crossings.toml cascade --corner $(CROSSINGS) --samples 2 --out build/crossings_mismatch 2>&1; \
	  echo "# exit status $$?"; } > doc/runs/crossings.txt
	@tail -3 doc/runs/crossings.txt

# fit the models at typical for the logic benches
MODEL_RUN := build/model_params
MODEL_FOLDER := $(MODEL_RUN)/spec/model/typical
MODEL_FILES := typical:fencephase_typical typical_stage_a:fencephase2_typical_stage_a \
	typical_stage_b:fencephase2_typical_stage_b typical_interstage:fencephase2_typical_interstage

model_params: all python_packages
	rm -rf $(MODEL_RUN)
	@# Go on past signoff sim's exit status, because the bench holds the committed files to
	@# this fit and misses while they are stale. A file the fit did not write stops the loop.
	-signoff sim signoff/fencephase.toml model --corner typical --samples 0 --out $(MODEL_RUN)
	@for pair in $(MODEL_FILES); do \
	  { echo "# Written by make model_params, a copy of the model bench's fit at typical on the"; \
	    echo "# extracted core (signoff sim signoff/fencephase.toml model --corner typical)."; \
	    echo "#"; cat $(MODEL_FOLDER)/$${pair#*:}.params; } > model/$${pair%%:*}.params || exit 1; \
	  echo "wrote model/$${pair%%:*}.params"; \
	done

# both model sweeps in Icarus and in Verilator, compared table against table
PARAMS_DIR ?= model

model_simulators:
	$(PYTHON) model/compare_simulators.py run --params $(PARAMS_DIR) --out build/model_simulators

# datasheet plots from the last signoff run
plots: plot_packages
	$(PYTHON) doc/plots/make_plots.py build/signoff/fencephase/spec
	$(PYTHON_EXE) doc/plots/layout_plots.py

clean:
	rm -rf build

# controller logic, flow and gate-level co-simulation

.PHONY: logic flow ctrl_spice

# run the logic benches
logic:
	bash tb/run_logic.sh

# run ORFS and OpenSTA on both controllers, in build/flow and build/flow_fencephase2_ctrl
flow:
	bash flow/run_flow.sh fencephase_ctrl
	bash flow/run_flow.sh fencephase2_ctrl

# controller gates as kit cells for the whole-circuit benches
CONTROLLERS := fencephase_ctrl fencephase2_ctrl
ctrl_spice: $(CONTROLLERS:%=build/ctrl/%.spice)
.SECONDARY: $(CONTROLLERS:%=build/ctrl/%_gates.v)

build/ctrl/%_gates.v: rtl/%.sv flow/gates.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp GATES_TOP=$* GATES_OUT=$@ yosys -q -c flow/gates.tcl -l build/ctrl/$*_gates.log >/dev/null
	@grep -q '^module $* ' $@ || grep -q '^module $*(' $@ || { echo "$@ has no $*"; exit 1; }

build/ctrl/%.spice: build/ctrl/%_gates.v flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@ $*

# Python packages and Touchstone files

.PHONY: python_packages plot_packages touchstone touchstone_wide

# module:package pairs that the scripts import
PYTHON_MODULES := skrf:scikit-rf numpy:numpy scipy:scipy pytest:pytest
PLOT_MODULES := matplotlib:matplotlib
PIP_FLAGS ?=

# install only the packages whose module does not import
define install_missing
@missing=; \
for pair in $(1); do \
  $(PYTHON) -c "import $${pair%%:*}" 2>/dev/null || missing="$$missing $${pair#*:}"; \
done; \
if [ -n "$$missing" ]; then \
  echo "installing$$missing for $(PYTHON)"; \
  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_FLAGS) $$missing; \
fi
endef

python_packages:
	$(call install_missing,$(PYTHON_MODULES))

plot_packages: python_packages
	$(call install_missing,$(PLOT_MODULES))

# one .s2p file per code of fencephase and per phase word of fencephase2, at one corner
CORNER ?= typical
TOUCHSTONE_RUN := build/touchstone/run

touchstone: all python_packages
	rm -rf $(TOUCHSTONE_RUN)
	@# Go on past signoff sim's exit status, because it judges every row at the one corner,
	@# the rows of other corners too. touchstone.py fails on a missing or garbled state.
	-signoff sim signoff/fencephase.toml sparams cascade --corner $(CORNER) --samples 0 --out $(TOUCHSTONE_RUN)
	$(PYTHON) benches/touchstone.py $(TOUCHSTONE_RUN)/spec/sparams/$(CORNER) build/touchstone --corner $(CORNER)
	$(PYTHON) benches/touchstone.py $(TOUCHSTONE_RUN)/spec/cascade/$(CORNER) build/touchstone --corner $(CORNER) --cascade

# the same files from 40 to 80 GHz in 81 points, named with _wide after the corner
TOUCHSTONE_WIDE_RUN := build/touchstone/run_wide

touchstone_wide: all python_packages
	rm -rf $(TOUCHSTONE_WIDE_RUN)
	@# Go on past signoff sim's exit status, as for the narrow files. touchstone.py fails on a
	@# missing or garbled state and on any grid but 40 to 80 GHz in 81 points.
	-signoff sim touchstone/fencephase_wide.toml sparams_wide cascade_wide --corner $(CORNER) --samples 0 --out $(TOUCHSTONE_WIDE_RUN)
	$(PYTHON) benches/touchstone.py $(TOUCHSTONE_WIDE_RUN)/spec/sparams_wide/$(CORNER) build/touchstone --corner $(CORNER) --band wide
	$(PYTHON) benches/touchstone.py $(TOUCHSTONE_WIDE_RUN)/spec/cascade_wide/$(CORNER) build/touchstone --corner $(CORNER) --band wide --cascade
