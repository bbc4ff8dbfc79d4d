# fencephase

fencephase is a continuous reflective-type phase shifter for the 57 to 64 GHz receive path of a phased-array radio, in IHP SG13G2. The RF signal enters a lumped quadrature hybrid, reflects from two identical varactor loads and leaves at the isolated port. One control voltage sets both varactors. It comes from a 6-bit rppd string DAC, a two-stage Miller buffer and an rhigh/cap_cmim filter, all on the 1.2 V rail that the digital logic shares. The buffer is ground-referenced (PMOS input pair, nMOS output stage, PMOS current sources held to VDD by the IBIAS mirror), so ripple on the shared rail stays off the control node.

```
 RFIN ──► fp_hybrid.IN            THRU ─► fp_load A (Cdc, L2, C1, L1, fp_varactor) ─┐
 RFOUT ◄── fp_hybrid.ISO          CPL  ─► fp_load B (Cdc, L2, C1, L1, fp_varactor) ─┤
                                                                                    │ vctla, vctlb
 CLK, LOAD, UPDATE, CODE_IN ─► fencephase_ctrl ─► CODE[5:0]                         │
 CODE[5:0] ─► fp_dac (0.10..0.30 V) ─► fp_buffer (G = 3) ─► fp_filter (two branches) ┘
                                                       VGB ─► varactor gates through rhigh
```

## Results

Every figure below is from the schematic (no block is drawn yet), at the typical corner (tt, 1.20 V, 27 C), from `signoff sim signoff/fencephase.toml BENCH --corner typical`. The bench is named in the second column. Corner results are in `doc/datasheet.md`.

| Row | Bench | Limit | Typical (schematic) |
|---|---|---|---|
| Phase range at 57 / 60.5 / 64 GHz | sparams | at least 80 deg | 87.1 / 91.8 / 91.9 deg |
| Steps against the phase direction | sparams | 0 | 0 |
| Insertion loss, worst code, 57 to 64 GHz | sparams | at most 9 dB | 8.86 dB |
| Loss variation across codes at 60 GHz | sparams | at most 4 dB | 3.61 dB |
| Input return loss, every code | sparams | at least 10 dB | 20.4 dB (20.3 dB worst of 10 mismatch seeds) |
| Phase deviation, 50 mV ripple at 1 MHz, mid code | ripple | at most 0.3 deg | 0.0093 deg |
| Phase deviation at 10 MHz (stretch) | ripple | at most 0.3 deg | 0.0044 deg |
| Full-scale settling to 1 deg | step | at most 2 us | 0.68 us |
| Span between settled codes 0 and 63, controller acting | step | at least 80 deg | 91.7 deg |
| Buffer phase margin, codes 0, 32, 63 | loop | at least 55 deg | 83.3 deg |
| Power, string current included | power | at most 0.4 mW | 0.104 mW |
| Input P1dB at 60 GHz (stretch) | p1db | at least 4 dBm | 5.3 dBm (code 63) |

The real-number model is a first cut with placeholder parameters, so its agreement row is open. Layout, extraction and the model row stand in `signoff/pending` with their reasons.

## Setting up

The tools come with the machine image: ngspice 45, xschem, Yosys, Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, and the IHP SG13G2 PDK in `$PDK_ROOT`. The Python scripts need scikit-rf and pytest (`python3 -m pip install scikit-rf pytest`).

`signoff` is required. It is the project's sign-off tool, and it judges every row of `signoff/fencephase.toml` at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job (netlists, controller gates, then the whole sign-off run):

    make signoff

Run the tests of the measurement code:

    make test

## Working on one bench

    make all
    signoff sim signoff/fencephase.toml sparams --corner typical

The benches are plain ngspice decks in `benches/`. Each `*_post.py` script reduces what its deck wrote with scikit-rf and prints `name = number`. `make logic` runs the controller benches in Icarus and `make flow` takes the controller through the OpenROAD flow.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (fp_varactor, fp_hybrid, fp_dac, fp_buffer, fp_filter) |
| spice/ | fp_load, the fencephase top level and the coil models |
| benches/ | ngspice decks and post scripts |
| rtl/, tb/, model/ | controller, its benches, the real-number model |
| flow/ | OpenROAD configuration, run script, gate netlist scripts |
| signoff/ | configuration, the copy of the locked limits, pending list |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes |
