# fencephase

fencephase is a continuous reflective-type phase shifter for the 57 to 64 GHz receive path of a phased-array radio, in IHP SG13G2. The RF signal enters a lumped quadrature hybrid, reflects from two identical varactor loads and leaves at the isolated port. One control voltage sets both varactors. It comes from a 6-bit rppd string DAC, whose 64 taps follow a tap table on 448 equal units so that no phase step between codes exceeds 3 deg at any corner, a two-stage Miller buffer and an rhigh/cap_cmim filter, all on the 1.2 V rail that the digital logic shares. The buffer is ground-referenced (PMOS input pair, nMOS output stage, PMOS current sources held to VDD by the IBIAS mirror), so ripple on the shared rail stays off the control node.

```
 RFIN ──► fp_hybrid.IN            THRU ─► fp_load A (Cdc, L2, C1, L1, fp_varactor) ─┐
 RFOUT ◄── fp_hybrid.ISO          CPL  ─► fp_load B (Cdc, L2, C1, L1, fp_varactor) ─┤
                                                                                    │ vctla, vctlb
 CLK, LOAD, UPDATE, CODE_IN ─► fencephase_ctrl ─► CODE[5:0]                         │
 CODE[5:0] ─► fp_dac (0.10..0.30 V) ─► fp_buffer (G = 3) ─► fp_filter (two branches) ┘
                                                       VGB ─► varactor gates through rhigh
```

## Results

The varactor, DAC, buffer and filter are drawn in Magic and simulated as their extraction inside the schematic top level. The hybrid and coils stay schematic. The drawn varactor's RF path, which the capacitance-only extraction leaves at 0 ohm, is counted from the kit's extraction values of each corner and simulated in series. The figures are from `signoff run signoff/fencephase.toml` at commit dfd7f5e, the run that `.ci/run` makes, on a clean clone (23 min 32 s for the whole of `.ci/run` on 8 cores). They are the runs of `doc/datasheet.md`, which gives every corner, the mismatch and crossing runs, the model and the layouts. The typical column is tt, 1.20 V and 27 C, and the worst column is the worst of the five corners.

| Row | Bench | Limit | Typical | Worst of five corners |
|---|---|---|---|---|
| Phase range at 57 / 60.5 / 64 GHz | sparams | at least 80 deg | 100.5 / 95.1 / 91.5 deg | 96.2 / 91.6 / 88.3 deg |
| Steps against the phase direction | sparams | 0 | 0 | 0 |
| Insertion loss, worst code, 57 to 64 GHz | sparams | at most 9 dB | 7.99 dB | 8.60 dB (slow_hot) |
| Loss variation across codes at 60 GHz | sparams | at most 4 dB | 2.02 dB | 2.70 dB (fast_cold) |
| Input return loss, every code | sparams | at least 10 dB | 21.7 dB (21.6 dB worst of 10 mismatch seeds) | 18.8 dB (fast_cold) |
| Phase deviation, 50 mV ripple at 1 MHz, mid code | ripple | at most 0.3 deg | 0.098 deg | 0.105 deg (slow_hot) |
| Phase deviation at 10 MHz (stretch) | ripple | at most 0.3 deg | 0.044 deg | 0.067 deg (fast_cold) |
| Full-scale settling to 1 deg | step | at most 2 us | 0.67 us | 1.17 us (slow_cold) |
| Span between settled codes 0 and 63, controller acting | step | at least 80 deg | 95.1 deg | 91.6 deg (slow_hot) |
| Model phase at 60 GHz against the transistors, worst code | model | at most 4 deg | 0.59 deg | 0.85 deg (fast_cold) |
| Buffer phase margin, codes 0, 32, 63 | loop | at least 55 deg | 83.9 deg | 81.5 deg (fast_hot) |
| Largest phase step between codes at 60.5 GHz (own row) | sparams | at most 3 deg | 2.91 deg | 2.93 deg (fast_hot) |
| Phase sigma at code 37 over 10 mismatch seeds (own row) | sparams | at most 2 deg | 1.16 deg over the ten samples, near 2 deg over many parts (see the datasheet's Known limits) | |
| Power, string current and clocked controller included | power | at most 0.4 mW | 0.120 mW | |
| Input P1dB at 60 GHz, frozen charge (stretch) | p1db | at least 4 dBm | 4.07 dBm, on the limit (3.83 dBm in the steady state, missed) | 0.68 dBm (missed, slow_cold) |

Every row of the specification holds at all five corners on the extracted core, and the run ends in SIGNOFF PASS. The project's own model rows at 57 and 64 GHz and at VGB 0.98 and 1.02 V hold within 1.5 deg at every corner in that run. The stretch row on input P1dB is met only at slow_hot. With frozen charge it reads 4.07 dBm at typical, on the limit, and 0.68 to 3.03 dBm at the other three corners. The p1db bench's estimated steady-state shift of 0.2 to 0.6 dB puts typical at 3.83 dBm. Stretch rows gate nothing. The schematic runs were not repeated with the present load.

## fencephase2

fencephase2 (`spice/fencephase2.spice`) cascades two fencephase stages for 180 deg. RF leaves stage A straight into stage B over an estimated interstage wire, and each stage keeps its own DAC, buffer and filter. VDD, VSS, VREFH, VREFL and VGB are shared, and each stage has its own IBIAS pin and 6-bit code bus. Its controller, fencephase2_ctrl (`rtl/fencephase2_ctrl.sv`), takes a 7-bit phase word P into a shadow register on LOAD and sets CODEA = min(P, 63) and CODEB = P - CODEA on UPDATE, so only one stage is at its lossy mid codes at a time. P = 127 is held at 126, because CODEB = 64 would wrap to 0. The controller goes through the same flow script as fencephase_ctrl and routes with 0.609 ns of slack at the slow corner, 0.137 ns at the fast one and no violation. The datasheet's fencephase2 section is its user guide.

Each stage takes its own load through fp_load's parameters, set on `.param` lines of `spice/fencephase2.spice`: stage A has L1 125 pH, C1 4.7 um and L2 100 pH, and stage B has L1 210 pH, C1 4.9 um and L2 110 pH. Stage A's loss at code 63 lies under its loss at code 0 and stage B's the other way round, so the pair's loss variation is about the larger stage's own. Alone, each stage carries more loss than the single stage's 9 dB row, and fencephase itself keeps the single stage's load. `doc/notes/cascade_load_stage_pair.md` gives the choice and the two other attempts.

The `cascade` bench steps both stages, uncoupled and each on its own ports, through 64 codes, simulates the interstage net as a two-port and cascades the 127 states in scikit-rf. The interstage net is the subcircuit fp_interstage, which holds the estimated wire and a 10 kohm rhigh to VSS, because RFIN and RFOUT of each stage are open at DC and the net would otherwise float. A third deck runs the connected fencephase2 at P = 0, 32, 63, 64, 95 and 126. For a linear circuit at one operating point the cascade equals the connected pair by construction, so the two rows on their difference (0.001 deg and 0.0001 dB) check the cascade's bookkeeping only and make no claim on interaction between the stages on the chip. The `ripple2` bench puts 50 mV of VDD ripple on both control paths at P = 32 and P = 95. The table gives the project's own rows, from `signoff run signoff/fencephase.toml` at commit dfd7f5e, the run that `.ci/run` makes, on a clean clone (23 min 32 s for the whole of `.ci/run` on 8 cores), with the varactor, DAC, buffer and filter extracted and the hybrid schematic. The worst column is the worst of the five corners. The crossings of `make crossings` (`doc/runs/crossings.txt`, the tree of 2b58445) give at least 187.0 deg at 64 GHz, at most 15.21 dB and 3.57 dB, and steps of at most 3.89 deg.

| Row | Bench | Limit | Typical | Worst of five corners |
|---|---|---|---|---|
| Phase range at 57 / 60.5 / 64 GHz, 127 states | cascade | at least 180 deg | 217.3 / 207.9 / 200.9 deg (216.8 / 207.3 / 200.2 deg least of 10 mismatch seeds) | 211.1 / 201.0 / 191.6 deg |
| Steps against the phase direction | cascade | 0 | 0 | 0 |
| Largest phase step between states at 60.5 GHz (own row) | cascade | at most 4 deg | 3.60 deg | 3.86 deg (fast_hot) |
| Insertion loss, worst state, 57 to 64 GHz | cascade | at most 18 dB | 14.45 dB | 16.78 dB (slow_hot) |
| Loss variation across states at 60 GHz | cascade | at most 4 dB | 3.10 dB | 3.73 dB (slow_hot) |
| Input return loss, every state | cascade | at least 10 dB | 21.4 dB (21.22 dB worst of 10 mismatch seeds) | 19.1 dB (fast_cold) |
| Cascade bookkeeping against the connected pair, phase / loss | cascade | at most 0.001 deg / 0.0001 dB | 8e-7 deg / 6e-8 dB | 4e-6 deg / 3e-7 dB |
| Phase deviation, 50 mV ripple at 1 MHz, P = 32 and 95 | ripple2 | at most 0.3 deg | 0.119 deg | 0.147 deg (slow_hot) |
| Phase deviation at 10 MHz (stretch) | ripple2 | at most 0.3 deg | 0.053 deg | 0.077 deg (fast_cold) |

The `step2` bench drives P = 0, 126, 0, 95 and 127 through the gates of fencephase2_ctrl in one transient of the connected pair, and `power2` clocks the controller through a load and an update at P = 0 and P = 126. Their figures come from the same CI run at dfd7f5e:

| Row | Bench | Limit | Typical | Worst of five corners |
|---|---|---|---|---|
| Settling to 1 deg, P = 0 to 126 to 0, 0 to 95, 95 to 127 | step2 | at most 2 us | 1.01 us (P = 0 to 95) | 1.50 us (slow_cold, P = 0 to 95) |
| Span between settled P = 0 and 126, controller acting | step2 | at least 180 deg | 207.9 deg | 201.0 deg (fast_hot) |
| Settled P = 127 against P = 126 | step2 | at most 1 deg | 4e-5 deg | 0.0020 deg (slow_cold) |
| Power, both control paths and the clocked controller | power2 | at most 0.4 mW | 0.236 mW | |

Each buffer drives the single stage's filter and varactors, so its phase margin is the single stage's `buffer_pm` row. For chip-level simulation, `fencephase2_model` in `model/fencephase_model.sv` places the single stage's model twice, each instance on its own stage's parameter file, and cascades them with the interstage two-port. The model bench holds it to the transistor stages within 4 deg over the 127 states at 60 GHz, at VGB 1.00 V and 20 mV either side (own rows `model2`, `model2_vgb_low` and `model2_vgb_high`, at most 1.86 deg at fast_cold with VGB at 1.02 V in the CI run at dfd7f5e).

## Setting up

The tools come with the machine image: ngspice 45, xschem, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, and the IHP SG13G2 PDK in `$PDK_ROOT`.

The Python scripts need scikit-rf, SciPy and pytest. The make targets that run them install whichever of these are missing into `python3` with pip, so nothing has to be installed by hand. `make python_packages` does only that step, and `make plot_packages` adds matplotlib for `doc/plots/make_plots.py`. If your `python3` is an externally managed system Python, activate a virtual environment first or pass `PIP_FLAGS=--break-system-packages`.

`signoff` is required. It is the project's sign-off tool, and it judges every row of `signoff/fencephase.toml` at every corner (the model's agreement and the planted faults included), and the DRC, LVS, LEF view and own row of each drawn block in `signoff/fp_varactor.toml`, `signoff/fp_dac.toml`, `signoff/fp_buffer.toml` and `signoff/fp_filter.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job (netlists, controller gates, layouts, then the whole sign-off run of `signoff/fencephase.toml`):

    make signoff

Run the tests of the measurement code:

    make test

## Working on one bench

    make all python_packages
    signoff sim signoff/fencephase.toml sparams --corner typical

The benches are plain ngspice decks in `benches/`. Each `*_post.py` script reduces what its deck wrote with scikit-rf and prints `name = number`. The step, step2, cascade and model benches are commands (`benches/step_bench.py` and the like) that run several decks behind the corner's header, and every bench prints its CPU time as `cpu_s`, which no row judges. `make logic` runs the benches of both controllers in Icarus and `make flow` takes both through the OpenROAD flow.

The `model` bench is a command (`benches/model_bench.py`) that simulates the blocks, fits the real-number models of both products at the corner, writes the corner's four parameter files into its run folder and compares the models with the transistors at 57, 60 and 64 GHz and at VGB 0.98, 1.00 and 1.02 V. `make model_params` refits the typical files in `model/`, which the logic benches read, and `make model_simulators` runs both models' sweeps in Icarus and in Verilator and compares them. `make plots` draws the datasheet's plots from the folders of the last `signoff run`.

`make layout` runs the Magic scripts in `layout/` into `build/layout/`, where each script also writes its block's LEF view for floorplanning (`build/layout/<block>.lef`), and makes the varactor's rfmode=1 extraction in `build/extracted/`. The varactor's script also writes the resistance of its RF path for the kit's typical, high-end and low-end extraction values into `build/layout/fp_varactor_rf_path.spice`, and every bench takes the one that the corner's `rc_corner` selects. `make crossings` runs the shortest benches at the four crossings outside the locked corners (`crossings/fencephase_crossings.toml`) and records them in `doc/runs/crossings.txt`, failures included. It is not part of CI.

## Touchstone files

The S-parameters of every code of fencephase and of every phase word of fencephase2 can be written as Touchstone files for a system simulator:

    make touchstone CORNER=typical

The target builds the design as `make all` does and runs the sparams and cascade benches through `signoff sim` at the corner into `build/touchstone/run/`. `benches/touchstone.py` then writes each code of fencephase to `build/touchstone/fencephase_typical_code00.s2p` to `fencephase_typical_code63.s2p`, and each phase word P = 0 to 126 of fencephase2 to `fencephase2_typical_p000.s2p` to `fencephase2_typical_p126.s2p`. The fencephase2 files are the cascade bench's two stages at CODEA = min(P, 63) and CODEB = P - CODEA, chained with the same run's two-port of fp_interstage (`spice/fencephase2.spice`). The connected-pair rows of the cascade bench check only that the chaining is done right, because the cascade equals the connected circuit by construction. P = 127 has no file of its own, because the controller holds it at 126. CORNER defaults to typical and takes any corner of `signoff/fencephase.limits.toml`. Both simulations take about a minute. `signoff sim` judges every row at the one corner, the rows of other corners too, so the target goes on past its exit status, and it fails instead if a code, a stage or the interstage file is missing or its data cannot be read.

| Property | Value |
|---|---|
| Network | two-port S-parameters, real and imaginary parts |
| Port 1 | RFIN |
| Port 2 | RFOUT |
| Reference impedance | 50 ohm |
| Frequency | 57 to 64 GHz in 15 points, or 40 to 80 GHz in 81 points with `make touchstone_wide`, written in GHz |
| Circuit | the extracted core as signoff simulates it (varactor, DAC, buffer and filter extracted, hybrid and coils schematic) |

The same files over 40 to 80 GHz in 0.5 GHz steps, for the LNA's stability and the array's filters, are written by

    make touchstone_wide CORNER=typical

The target runs `touchstone/fencephase_wide.toml`, which includes the sign-off configuration and widens the sweep of the sparams and cascade decks through the ngspice start-up line `set sp_sweep = ( 81 40e9 80e9 )`. Its benches `sparams_wide` and `cascade_wide` run those decks without their post scripts and without the connected pair, so no row is judged. It writes `build/touchstone/fencephase_typical_wide_code00.s2p` to `fencephase_typical_wide_code63.s2p` and `fencephase2_typical_wide_p000.s2p` to `fencephase2_typical_wide_p126.s2p`, and `benches/touchstone.py --band wide` fails if a file is missing or garbled or its grid is not 40 to 80 GHz in 81 points. At typical the run took 106 s, and at the 15 frequencies that both grids share the files hold the values of `make touchstone` (`doc/runs/touchstone_wide.txt`). Run only the two wide benches of that configuration, because a whole `signoff run` of it would judge the in-band rows on the wide sweep.

The first comment lines of each file name the code or phase word, the corner and the run folder. The files stay in `build/` and are not kept in the repository.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (fp_varactor, fp_hybrid, fp_dac, fp_buffer, fp_filter), with fp_dac written from the tap table by `xschem/fp_dac_sch.py` |
| layout/ | Magic scripts of the drawn core (fp_varactor, fp_dac, fp_buffer, fp_filter), the paint procedures and resistor-layer steps they share, the rfmode=1 marker of the varactor's extraction and the count of its RF path |
| spice/ | fp_load, the fencephase and fencephase2 top levels, the coil models and the DAC's tap table (written by `benches/dac_taps.py`) |
| benches/ | ngspice decks, their post scripts, the model bench and the Touchstone writer |
| rtl/, tb/, model/ | both controllers, their benches, the real-number model, its fitting code and its typical parameters |
| flow/ | OpenROAD configuration and constraints shared by both controllers, run script, gate netlist scripts |
| signoff/ | configurations, the copy of the locked limits, pending list |
| crossings/, touchstone/ | configurations of the crossings and the wide Touchstone sweep, both outside CI |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, plots, recorded runs outside CI |
