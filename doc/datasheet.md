# fencephase datasheet

fencephase shifts the phase of a 57 to 64 GHz receive signal continuously over about 100 degrees from a 6-bit code. The signal enters a lumped quadrature hybrid, reflects from two identical varactor loads and leaves at the isolated port. The code sets a DAC voltage, which a ground-referenced two-stage buffer amplifies by 3 and an rhigh/cap_cmim filter smooths before it reaches the source and drain of both varactors. Every analog block runs from the 1.2 V rail that the digital logic shares.

The core is drawn: the varactor cell (placed by both loads), the DAC, the buffer and the filter are Magic layouts, clean in the kit's DRC and matched by LVS, each with a LEF view for the chip's floorplan, and every bench simulates their extraction inside the schematic top level. The hybrid and the lumped coils stay schematic. For chip-level simulation you use the real-number SystemVerilog models `fencephase_model` and `fencephase2_model`, which are fitted to the block runs at each corner. They agree with the transistors within 1.5 deg at 57, 60 and 64 GHz and at VGB 0.98 to 1.02 V for fencephase, and within 1.9 deg over the 127 states of fencephase2. Every figure below says which netlist and which run it comes from.

The figures come from `signoff run signoff/fencephase.toml`, the run that `.ci/run` makes, here on a clean clone at commit dfd7f5e (23 min 32 s for the whole of `.ci/run` on 8 cores, SIGNOFF PASS in every configuration), with the varactor, DAC, buffer and filter extracted. Figures from other runs name their run. The drawn varactor's RF path is in series at each corner's extraction values (2.66 ohm at typical, 4.61 ohm at the slow corners and 1.59 ohm at the fast ones). The schematic runs were not repeated with this load, so this edition gives the extracted figures only.

## Ports and conditions

| Port | Level | Notes |
|---|---|---|
| RFIN, RFOUT | 50 ohm | open at DC, because the hybrid's coils end on the loads' series DC blocks |
| VDD, VSS | 1.08 to 1.32 V | shared with the logic |
| CODE[5:0] | VDD logic | from fencephase_ctrl |
| VREFH, VREFL | 0.30 V, 0.10 V | DAC references, through 100 ohm in the testbenches; ripple at 1 MHz at most 0.72 mV peak on each |
| VGB | 1.00 V plus or minus 20 mV | varactor gate bias, the same at every corner; draws leakage only (4.5 nA at fast_hot); ripple at 1 MHz at most 0.96 mV peak |
| IBIAS | 10 uA | drawn out of the pin, so every PMOS bias tracks VDD; the source must show at least 300 kohm at 1 MHz |

The IBIAS source resistance matters because a finite resistance lets VDD ripple move the bias current. The `psrr` bench replaces the testbench mirror with an ideal 10 uA and an AC shunt. With 100 kohm the buffer's rejection at 1 MHz falls to 34.0 dB at slow_hot, under the 38 dB that the ripple budget needs, and with 300 kohm it stays at 38.5 dB or more at every corner and crossing. The testbench mirror (two 2u/2u sg13_lv nMOS) shows 415 to 690 kohm. These figures are from the `psrr` bench with the core extracted, at the five corners of the CI run at commit dfd7f5e and at the four crossings of `make crossings` on the tree of 2b58445.

The references and the gate bias reach the varactors as directly as VDD does, so their ripple limits are those that give the 0.3 deg of the ripple row at code 32. The `ripple` bench takes the phase slope against the gate (VGB at 0.99 and 1.01 V) and against the control node (codes 31 and 33) at 60 GHz, and the 1 MHz transfer from each source to both gates and both control nodes. It prints the peak ripple that gives 0.3 deg as `ripple_limit_vgb_mv`, `ripple_limit_vrefh_mv` and `ripple_limit_vrefl_mv`. The limits in the table are the lowest over the five corners of the CI run at commit dfd7f5e (extracted): 0.967 mV for VGB at typical, and 0.721 and 0.734 mV for VREFH and VREFL at fast_cold. Code 32 sits a little above the middle of the string in the tap table, so the two limits differ slightly. Ripple on both references together, in phase, halves each limit.

The controller (fencephase_ctrl) has a shadow and an active code register. CODE_IN is taken into the shadow register at a rising CLK edge while LOAD is high, and the shadow is copied to CODE at a rising edge while UPDATE is high. RST_N clears both registers asynchronously to code 0.

## Design choices

- **Hybrid.** The hybrid is a lumped coupled-coil quadrature hybrid: two coupled coils of 180 pH, 12 fF of cap_cmim from each coil end to ground and 33 fF across the pair. A branch-line hybrid of lumped parts moves in frequency with the cap_cmim corner, while the coupled-coil form keeps its match above 21 dB over the band at both capacitor corners. The coupling factor k = 0.75 is a model assumption for stacked thick-metal coils. The isolation of 27 dB that the loss budget needs holds for k of 0.72 or more. Every coil is a lumped model with Q = 15 at 60.5 GHz (L in series with R = 2 pi 60.5 GHz L / 15) and is not drawn.
- **Varactor.** Each load holds 16 sg13_lv nMOS units (w = 1 um, l = 0.5 um, one finger) with source and drain on the control node and the gate on the RF node. The gate is held at VGB through a 54 kohm rhigh, so that the C-V transition falls inside the buffer's 0.3 to 0.88 V output. The units are simulated with rfmode=1, because the default model has no gate, channel or bulk resistance and would read lossless. The 0.5 um channel was chosen over the 0.13 um of the first cut because its non-quasi-static channel roughly doubles the capacitance swing at 60 GHz, which outweighs its lower Q (`doc/notes/loss_rows_varactor_channel.md`).
- **Loads.** Each load is a 30 um square DC block (Cdc), L2 = 120 pH, a 4.75 um square C1 to ground and L1 = 165 pH to the varactor gate. Cdc lets the gate sit at VGB while the hybrid stays at ground. Both capacitors are simulated as the kit's cap_rfcmim, which adds the feed and plate inductance, the plate resistance and the bottom plate's substrate network that cap_cmim leaves out at 60 GHz. Cdc has a 10 um feed, the width of the trace it meets, and its top plate faces the hybrid. C1 is below the 7 um that the kit states as the model's smallest side, so its feed and plate terms are extrapolated, and it has the widest feed its plate allows (3.55 um). The load was sized over the five corners and the four crossings with the drawn varactor's RF path at each case's extraction values. It gives up range that the fast corners can spare for loss at the slow corners, where that path is highest (`doc/notes/loss_rows_rf_path_at_corners.md`).

## Results over corners

Each cell is the extracted figure from the run named at the top. The corners are tt at 1.20 V and 27 C (typical), ss with wcs passives at 1.08 V and -20 or 85 C (slow_cold, slow_hot), and ff with bcs passives at 1.32 V and -20 or 85 C (fast_cold, fast_hot).

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Range at 57 GHz (deg) | at least 80 | 100.5 | 100.2 | 96.2 | 102.0 | 99.4 |
| Range at 60.5 GHz (deg) | at least 80 | 95.1 | 95.8 | 91.6 | 95.9 | 93.1 |
| Range at 64 GHz (deg) | at least 80 | 91.5 | 93.6 | 89.1 | 91.2 | 88.3 |
| Steps against the phase direction | 0 | 0 | 0 | 0 | 0 | 0 |
| Insertion loss, worst (dB) | at most 9 | 7.99 | 8.58 | 8.60 | 7.68 | 7.70 |
| Loss variation at 60 GHz (dB) | at most 4 | 2.02 | 2.48 | 2.45 | 2.70 | 2.07 |
| Input return loss (dB) | at least 10 | 21.7 | 24.0 | 24.0 | 18.8 | 18.9 |
| RF path of the varactor (ohm, own row) | 2.9, 5.0, 1.75 | 2.66 | 4.61 | 4.61 | 1.59 | 1.59 |
| Largest step between codes at 60.5 GHz (deg, own row) | at most 3 | 2.91 | 2.92 | 2.84 | 2.92 | 2.93 |
| Ripple phase at 1 MHz (deg) | at most 0.3 | 0.098 | 0.077 | 0.105 | 0.088 | 0.058 |
| Ripple phase at 10 MHz (deg, stretch) | at most 0.3 | 0.044 | 0.017 | 0.023 | 0.067 | 0.043 |
| Full-scale settling to 1 deg (us) | at most 2 | 0.67 | 1.17 | 0.95 | 0.42 | 0.41 |
| Span, codes 0 and 63, controller acting (deg) | at least 80 | 95.1 | 95.8 | 91.6 | 95.9 | 93.1 |
| Model phase error at 60 GHz, worst code (deg) | at most 4 | 0.59 | 0.66 | 0.39 | 0.85 | 0.47 |
| Buffer gain, fitted (own row) | 2.94 to 3.06 | 2.977 | 2.980 | 2.973 | 2.979 | 2.972 |
| Buffer phase margin (deg) | at least 55 | 83.9 | 86.2 | 84.5 | 83.0 | 81.5 |
| Power, controller clocked (mW) | at most 0.4 | 0.120 | | | | |
| Input P1dB at 60 GHz, frozen charge (dBm, stretch) | at least 4 | 4.07 | **0.68** | 4.88 | **3.03** | **2.40** |
| Estimated shift of P1dB to the steady state (dB, printed) | | -0.24 | -0.60 | -0.22 | -0.23 | -0.36 |

Bold figures miss their limit. P1dB is a stretch row and gates nothing. It is met only at slow_hot, with typical on the limit (see Known limits). The peak gate swing at 4 dBm is 0.27, 0.46 and 0.57 V at codes 0, 32 and 63 at typical, a large part of the C-V transition, and the wider swing of the longer-channel varactor lowered P1dB from the 5.3 dBm of the first cut. Code 63 compresses first at every corner but slow_cold, where code 32 does. The `p1db` bench runs a -10 dBm reference and a 4 dBm transient at codes 0, 32 and 63, then brackets the 1 dB point from the compression it measures, 10 to 15 transients a corner.

Each transient lasts 0.6 ns, while the gate reaches VGB through about 76 ns of rhigh and the control node reaches the buffer through the filter's 0.2 us. The P1dB figure is therefore taken with the operating point's charge frozen on the gate and the control node. In the steady state no mean current flows in either resistor, so the window means of gate and control node return to their small-signal values. The bench measures how far they have moved at the 1 dB point (about -5 mV on the gate and +6 mV on the control node), reruns the bracket end with VGB 20 mV up for the gain slope at full drive, and prints the resulting shift of P1dB. The steady state compresses earlier, by 0.2 to 0.6 dB. A check at typical, code 63, that preset the charge so that the window ran at the steady state gave 3.65 dBm, 0.26 dB under the frozen-charge figure (`doc/notes/p1db_steady_state.md`).

The largest step between adjacent codes is held under 3 deg at every corner by the DAC's tap table (see Phase accuracy). Centring the C-V transition with VGB would need about 1.15 V, above the lowest supply, and would not shrink the steps, so VGB stays at 1.00 V.

The project's own rows hold at every corner on the extracted run as well: gate bias within 0.10 mV of VGB, VGB current at most 4.5 nA, range at least 87.8 deg with VGB at 0.98 V and 1.02 V with no reversal, hybrid isolation at least 29.0 dB, buffer rejection at 1 MHz at least 39.9 dB (slow_hot), no falling DAC step, the varactor's Q ratio at most 0.11, the RF path within its three rows, and no code off by over half the step to its nearer neighbouring code through the controller gates.

![Relative phase and insertion loss against code at typical](plots/phase_loss.png)

The plot above shows the relative phase and loss of every code at 57, 60.5 and 64 GHz. The step plot below drives codes 0, 63 and 0 through the controller gates, and the ripple plot shows the 238 uV that 50 mV of VDD ripple at 1 MHz leaves on both control nodes at code 32. All three are drawn from the typical run folders of the CI run at commit dfd7f5e by `make plots` (`doc/plots/make_plots.py`).

![Full-scale step through the controller at typical](plots/step.png)

![Control-node ripple for 50 mV on VDD at 1 MHz](plots/ripple.png)
## Mismatch

Ten fixed-seed samples at typical (CI run at dfd7f5e, extracted) give ranges of 100.3 to 100.8, 94.9 to 95.4 and 91.3 to 91.8 deg at 57, 60.5 and 64 GHz, no reversal, a worst loss of 7.98 to 8.00 dB and a return loss of 21.6 dB or more.

The buffer offset is untrimmed and moves every code alike, so it leaves the range alone but moves the phase of a given code. Over the same samples the control voltage at code 37 lies between 626.4 and 636.3 mV (standard deviation 3.0 mV), and the phase at code 37 relative to code 0 between 61.3 and 65.3 deg at 60.5 GHz (standard deviation 1.16 deg, own row at most 2 deg). See Phase accuracy.

## Phase accuracy

For beam steering without a calibration table, two figures count: the largest phase step between adjacent codes, and how far the phase of one code moves from part to part. The phase against control voltage follows the varactor's C-V transition, which is steep in the middle and moves from about 0.52 V at slow_cold to 0.67 V at fast_hot. On a uniform string the largest step was therefore 3.3 to 5.0 deg for fencephase, and a table made linear at typical would not hold at the other corners.

The DAC string is 448 equal rppd units (w 3 um, l 0.5 um, 29.8 kohm in all at typical) in one row, and its 64 taps sit at the unit boundaries of `spice/fp_dac_taps.txt`. The taps crowd where the steepest of the five corners' curves is steep, 4 units apart there and up to 46 units apart at the flat ends, and the range stays within 0.5 deg of the uniform string's. One table serves fencephase and both stages of fencephase2. The table is written by `benches/dac_taps.py` from the sparams and cascade runs at the five corners, and the DAC's schematic (`xschem/fp_dac_sch.py` writes it), its layout script, the model and the tests read it. If a change moves the control voltage of a code by more than about one unit (1.3 mV at the control node), for example a new buffer offset or gain, make the table again from new runs (`doc/notes/dac_tap_rounding.md`).

| Corner | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fencephase, largest step (deg, own row at most 3) | 2.91 | 2.92 | 2.84 | 2.92 | 2.93 |
| fencephase, rms from a straight line (deg) | 4.1 | 11.3 | 4.1 | 6.2 | 6.6 |
| fencephase2, largest step over 127 states (deg, own row at most 4) | 3.60 | 3.77 | 3.66 | 3.74 | 3.86 |
| fencephase2, rms from a straight line (deg) | 8.0 | 13.5 | 7.4 | 9.4 | 7.2 |
| fencephase, largest step on the uniform string (deg, CI run at 3b894fa) | 4.18 | 4.75 | 3.35 | 5.02 | 3.59 |
| fencephase2, largest step on the uniform string (deg, CI run at 3b894fa) | 5.36 | 6.60 | 4.67 | 6.05 | 4.35 |
| fencephase, rms from a straight line on the uniform string (deg, CI run at 3b894fa) | 8.9 | 12.7 | 7.5 | 10.7 | 8.9 |
| fencephase2, rms from a straight line on the uniform string (deg, CI run at 3b894fa) | 14.1 | 17.0 | 12.8 | 15.3 | 11.6 |

All figures are at 60.5 GHz on the extracted core. The table's figures come from the CI run at dfd7f5e, and the uniform string's from the cascade and sparams runs of the CI run at 3b894fa.

Mismatch moves every code alike through the buffer's offset. Over the ten fixed-seed samples at typical of the CI run at dfd7f5e, the relative phase at code 37, the table's steepest code, has a standard deviation of 1.16 deg (own row at most 2 deg), and the control voltage there one of 3.0 mV. The CI run at 3b894fa, with the former buffer, gave 3.81 deg and 9.26 mV over its ten samples. The buffer's input pair and nMOS mirror now have four times their former gate area. Split over ten samples on the former string (`doc/notes/buffer_offset_area.md`), the string's share of the control voltage's spread is 0.38 mV and the buffer's fell from 9.15 to 4.71 mV. Ten samples give a standard deviation only to about 25 %. A Monte Carlo of the buffer alone over 200 seeds gives 9.0 mV before and 5.0 mV after, because the divider's share did not fall, so expect nearer 2 deg than 1.2 deg over many parts.

![Phase and step against code at the five corners](plots/phase_accuracy.png)

## Crossings

`make crossings` was last run on the tree of commit 2b58445, with the 448-unit tap table, the enlarged buffer pair and mirror and the shielded DAC tree. It runs the shortest bench of each block and the whole-circuit benches of both products at four crossings outside the locked corners (ss with bcs passives at 1.08 V, -20 and 85 C; ff with wcs passives at 1.32 V, -20 C; ff with bcs passives at 1.08 V, 85 C) on the drawn core, and records the output in `doc/runs/crossings.txt`. The crossings take the RF path at the extraction values of their passives, low-end with bcs and high-end with wcs. Every row of the specification holds there, and so do the steps of the tap table. The worst figures of fencephase are a range of 86.0 deg (ss_bcs_hot, 64 GHz), a loss of 8.46 dB (ff_wcs_cold), a ripple phase of 0.148 deg (ss_bcs_hot), a settling time of 0.86 us (ff_wcs_cold), a span of 91.0 deg through the controller (ss_bcs_hot), a buffer rejection of 40.3 dB (ss_bcs_hot) and a largest step of 2.97 deg (ff_wcs_cold). fencephase2 keeps its own rows there: at least 187.0 deg at 64 GHz (ss_bcs_hot), at most 15.21 dB and 3.57 dB of loss variation (ff_wcs_cold), at least 19.3 dB of return loss (ff_lowv_hot), at most 0.180 deg of ripple phase at 1 MHz (ss_bcs_hot), settling within 1.46 us (ff_wcs_cold) and a largest step of 3.89 deg (ff_lowv_hot). Two mismatch seeds at each crossing, each drawing both stages apart, lower the range by up to 0.8 deg (186.2 deg at ss_bcs_hot) and move the variation by less than 0.03 dB.

The record ends with exit status 1 for one reason. `make crossings` applies every row at every crossing, so the rows `rf_path_typical` and `rf_path_fast` read as missed at ff_wcs_cold. That crossing carries the high-end values of its wcs passives, 4.61 ohm, which is the figure that `rf_path_slow` holds to 5.0 ohm.

## Drawn core

| Block | Size (um) | Matching | Wiring from extraction | Own row, three corners |
|---|---|---|---|---|
| fp_varactor | 47.6 x 36.0 | 16 units on one gate line in two halves, gates contacted at both ends, RF stack in the split, capacitor strapped to VSS under its edge | 8.3 fF on RF (see below), 58.6 fF all nets | Q ratio 0.098 to 0.101 (at most 0.5) |
| fp_dac | 511.2 x 26.2 | 448 equal rppd units end to end in one row on shared contact heads, with a shorted dummy at each end, each leaf switch under its tap and each tree level midway between its pair, node wires between the gate rails over VSS shields, the bit inverters at the left | 1441.8 fF, all nets, most of it on the shields, the gate rails and VSS | no falling step over 64 codes at each corner |
| fp_buffer | 54.4 x 25.9 | common-centroid input pair with dummies, PMOS mirror row with end dummies, nMOS mirror MN1 MN2 MN2 MN1 between dummies, divider T B T T B T between dummies | 99.7 fF, all nets | rejection at 1 MHz 60.5 to 61.5 dB (at least 38); closed-loop gain 2.973 to 2.981 (at least 2.94 and at most 3.06) |
| fp_filter | 50.6 x 47.6 | 2 x 2 array of equal cap_cmim units, RA and RB side by side | 23.4 fF, all nets | settling 0.41 to 1.02 us (at most 1.3) |

Each block is signed off alone by `signoff run signoff/<block>.toml` (typical, slow_cold and fast_hot, DRC, LVS, its LEF view and its row on the extraction). The fp_dac and fp_buffer figures in the table are from the CI run at commit dfd7f5e, the others from the CI run at commit 49c0335, whose varactor and filter are drawn as now. The layout plots below are drawn by `doc/plots/layout_plots.py` from the GDS that `make layout` writes at commit dfd7f5e.

Each layout script also writes the block's LEF view into `build/layout/<block>.lef` with Magic's `lef write -hide`: the pins on their own metal, every other shape as obstruction, and the block's size. The configurations name these files, so `signoff run` checks that every pin sits on its net's metal and that no metal is left outside a pin or an obstruction. Place the blocks in the chip's floorplan from these views.

The drawn DAC couples more of the VDD ripple into its output than its schematic. The switch tree's gate rails carry the logic rail (the gate of every on switch is at VDD) and run the length of the 448-unit string beside the tree's nodes, so the extraction adds rail-to-node capacitance. The node wires therefore run in the middle of each channel over a Metal1 VSS shield, which brought the capacitance from the rails that are at VDD at code 32 to the tree's nodes from 36.7 to 21.0 fF. At typical the buffer rejection row reads 44.2 dB with the schematic DAC and 42.6 dB with the drawn one (`psrr` at typical, rest of the core extracted in both, `doc/notes/dac_tap_table_layout.md`).

Magic gives each rppd body a node that only capacitors reach. `layout/dac_body_nodes.py` folds each body's capacitance evenly onto its unit's two ends in `build/extracted/fp_dac_lumped.spice`, which `signoff/fencephase.toml` simulates through the cell's `extracted` key, because the 450 floating nodes slowed the clocked transients by more than ten times (`doc/notes/dac_string_solver_time.md`). `signoff/fp_dac.toml` signs the block off on Magic's own extraction.

![fp_varactor layout](plots/layout_fp_varactor.png)

![fp_dac layout](plots/layout_fp_dac.png)

![fp_buffer layout](plots/layout_fp_buffer.png)

![fp_filter layout](plots/layout_fp_filter.png)

Magic's extraction of a MOS carries no rfmode, so `layout/add_rfmode.py` copies the varactor's extraction with rfmode=1 on each of its 16 units, and both configurations sign the cell off on that copy. The project's row `varactor_rfmode` fails if a lossless model is in effect. Extracted and schematic C and Q of the cell at 60.5 GHz, typical, from the `varactor` bench (`signoff sim signoff/fencephase.toml varactor --corner typical`). The extracted column is from the CI run at 7d76327, and the schematic column from a `--schematic` run at 001e097, whose cell schematic is unchanged:

| Control voltage | C schematic | C extracted | Q schematic | Q extracted |
|---|---|---|---|---|
| 0.3 V | 81.8 fF | 82.9 fF | 1.48 | 1.60 |
| 0.6 V | 42.3 fF | 42.7 fF | 2.43 | 2.66 |
| 0.9 V | 27.8 fF | 28.6 fF | 4.27 | 4.96 |

The extraction finds 8.3 fF of wiring on the RF net, but the extracted units lose the 7.3 to 8.0 fF of fringe that the kit model adds before layout (`pre_layout=0`), so the cell reads 0.4 to 1.1 fF above the schematic. The 3 fF estimate for the trace from L1 to the cell stays in fp_load.

The varactor's RF current returns through the control-node cap_cmim, whose bottom plate is strapped down to Metal1 under its edge with 280 cuts on each of Via1 to Via4. VSS is labelled on the strap's Metal1, where a Metal1 ground plane lands, so connect the cell's VSS to the ground plane there.

The extraction is capacitance only and gives every cut and strip 0 ohm. `layout/fp_varactor_rf_path.py` therefore follows the RF current from the TopMetal2 port through the cell and back to the VSS pin, and sums what it crosses with the kit's Magic extraction values. The sum goes into `build/layout/fp_varactor_rf_path.spice` for each set of values, and fp_load puts the one that the corner's `rc_corner` selects in series with the cell in every bench. The typical corner takes the typical values, the slow corners the high-end ones and the fast corners the low-end ones.

| Part of the RF path | Counted | Typical (ohm) | High-end | Low-end |
|---|---|---|---|---|
| Gate stack, TopMetal2 to Metal2 | 4 TopVia2, 16 TopVia1, 49 each of Via4 to Via2 | 0.96 | 2.02 | 0.49 |
| Gate spine and heads | 0.4 um Metal2 ladder, 36 gate contacts, 36 Via1 | 1.26 | 1.83 | 0.84 |
| Control return to the capacitor | 192 contacts, Metal1 strips, rails, 60 TopVia1 | 0.28 | 0.44 | 0.16 |
| Bottom plate and VSS strap | Metal5 plate, 280 cuts on each of Via4 to Via1 | 0.16 | 0.32 | 0.09 |
| Path | | 2.66 | 4.61 | 1.59 |

The sparams bench prints the simulated resistance as `rf_path_ohm`, and the project's rows `rf_path_typical`, `rf_path_slow` and `rf_path_fast` hold it within 10 % of these values (2.9, 5.0 and 1.75 ohm). The gate side misses its 0.5 ohm budget, because the gate contacts and Via1 alone give 0.7 ohm and more cuts would add RF wiring that costs more range than the loss it saves (`doc/notes/varactor_cut_resistance.md`). The loss rows include the whole path.

Magic gives the first varactor unit the whole CTL Metal1 area as its source area, which adds about 0.23 pF of junction capacitance to each control node that the layout does not have (`doc/notes/magic_shared_source_area.md`). It slows the extracted settling slightly and is left in as a conservative error.

## Block figures at typical

From the block benches of the CI run at dfd7f5e at typical (the hybrid schematic, the DAC, buffer and filter extracted).

| Block | Figure | Value | Bench |
|---|---|---|---|
| fp_hybrid | return loss, worst port, 57 to 64 GHz | 23.0 dB | hybrid |
| fp_hybrid | isolation, 57 to 64 GHz | 33.9 dB (29.0 dB or more at every corner) | hybrid |
| fp_hybrid | pass loss | 0.45 dB | hybrid |
| fp_hybrid | quadrature error | 3.2 deg | hybrid |
| fp_dac | output span | 0.1007 to 0.2962 V, no falling step, each code within 0.026 unit of the tap table | dac |
| fp_dac | string power | 8.0 uW | dac |
| fp_buffer with fp_filter | rejection of VDD at 1 / 10 MHz, control node | 46.4 / 53.3 dB | psrr |
| fp_buffer | rejection of VDD at 1 / 10 MHz, buffer output | 42.6 / 31.0 dB | psrr |
| fencephase_ctrl | supply power, clocked at 20 ns through a load and an update | 11.7 uW | power |

## Real-number model

`model/fencephase_model.sv` models the shifter for chip-level simulation in SystemVerilog with real numbers. It maps the code, the gate bias, the frequency and the supply ripple to the control voltage and to the shifter's S11, S21 and S22, with the S21 phase and the insertion loss as their own outputs. It follows the signal path: the DAC's tap table and the buffer give the control voltage, the control voltage and VGB give the varactor branch, the branch completes the load, the load gives its reflection, and the hybrid's four-port with both reflections gives the two-port. The same file holds `fencephase2_model`, which places the single-stage model twice and cascades the stages with the interstage two-port.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| code | input | logic [5:0] | CODE from fencephase_ctrl |
| vgb | input | real | varactor gate bias (V), 1.00 nominal |
| frequency_hz | input | real | 57e9, 60e9, 60.5e9 or 64e9 (Hz) |
| ripple_v | input | real | VDD ripple voltage at this moment (V) |
| ripple_hz | input | real | ripple frequency (Hz) |
| vctl | output | real | control voltage of both varactors (V) |
| phase_deg | output | real | absolute S21 phase, RFIN to RFOUT (deg) |
| loss_db | output | real | insertion loss (dB) |
| s11_re, s11_im, s21_re, s21_im, s22_re, s22_im | output | real | S-parameters in 50 ohm, RFIN port 1 |

The model serves the four frequencies that its parameter file holds a set for, and stops with an error at any other frequency (1 MHz either side counts as the set's). For other frequencies use the Touchstone files.

### Equations

| Step | Equation |
|---|---|
| string ends | I = (vrefh - vrefl) / (string_ohm / strings + 2 reference_ohm), Vtop = vrefh - I reference_ohm, Vbottom = vrefl + I reference_ohm |
| control voltage | vctl = gain (Vbottom + (Vtop - Vbottom) units(code) / dac_units) + offset |
| gate drive | VGS = vgb_fit + body (vgb - vgb_fit) - vctl |
| channel charge | q = ln(1 + exp((VGS - v0) / vw)) |
| channel share | s = q / (q_knee + q) |
| varactor capacitance | Cv = (cv_min + cv_slope VGS + cv_channel s) (1 + c_dispersion (f / fit_frequency - 1)) |
| varactor resistance | Rv = (rs_off + (rs_on - rs_off) s + rs_peak sech^2((VGS - v_peak) / w_peak)) (1 + r_dispersion (f / fit_frequency - 1)) |
| coil | ZL = 2 pi q_frequency L / coil_q + j 2 pi f L |
| inner load | Z = ZL2 + ZC1 parallel (ZL1 + Rv + 1 / (j 2 pi f Cv)) |
| load | Zload = (A Z + B) / (C Z + D), with A to D the DC block's two-port |
| reflection | Gamma = (Zload - 50) / (Zload + 50), the same for both loads |
| two-port | with the loads on ports 2 and 3 and S_LL = [S22 S23; S32 S33], Sij' = Sij + [Si2 Si3] Gamma (I - S_LL Gamma)^-1 [S2j S3j]^T for i, j in 1 and 4 |
| outputs | S11 = S11', S21 = S41', S22 = S44', phase_deg = arg S21 + (d arg S21 / d vctl) H(ripple_hz) ripple_v, loss_db = -20 log10 abs(S21) |

units(code) is the tap table: the number of string units below each code's tap, read from the parameter file, which copies `spice/fp_dac_taps.txt`. The string ends carry the drop of every string on the shared references, one for fencephase and two for fencephase2. body is the shift of the C-V curve in control voltage per volt of VGB. Fitted at two gate biases, it is about 0.9 where a one-for-one shift would be 1.

H is the magnitude of the transfer from VDD to the control node, interpolated log-log between its values at 1 and 10 MHz and held outside them. The ripple term is quasi-static. It scales ripple_v by the rejection at ripple_hz but ignores the filter's delay, so drive ripple_v with the peak to read the peak deviation, as the logic bench does. The resistance peak in the C-V transition is a term of its own. Refitted with rs_peak held at 0, the model erred by 0.67 to 1.75 deg over the corners instead of 0.44 to 0.89 deg, on the load before its capacitors became cap_rfcmim (`doc/notes/model_load_fit.md`).

### Parameter file

The file is plain text. Each line holds a name, a number and an optional comment after `#`. The global parameters come first, then one `tap CODE UNITS` line for each of the 64 codes, then a block for each frequency that starts with `set FREQUENCY` (Hz) and holds that frequency's C1 impedance (zc1), DC block two-port (cdc_a to cdc_d) and the hybrid's reciprocal four-port (s11 to s44), each as a real and an imaginary part. The model stops with an error on a file that is missing, a line it cannot read, an unknown, repeated or missing name, a missing tap, a set other than 57, 60, 60.5 and 64 GHz or a missing one.

The file is named by the module parameter PARAM_FILE (default `model/typical.params`). A plusarg overrides it, and its name is the module parameter PLUSARG (default `fencephase_params`), so you give each instance its own plusarg when two of them must read different files. Every instance prints the file it loaded, with its hierarchical name.

The model bench writes one file per corner. The values below are from the five files of the model bench runs at 4639605 on the extracted core: `make model_params` at typical, whose fit `model/typical*.params` copy, and `signoff sim signoff/fencephase.toml model --corner C` at the other four corners.

| Parameter | Unit | Typical | Over the corners | Taken from |
|---|---|---|---|---|
| vrefh, vrefl, reference_ohm | V, ohm | 0.30, 0.10, 100 | the same | bench condition |
| string_ohm | kohm | 29.8 | 27.5 to 32.0 | DC sweep of DAC, buffer and filter over 64 codes, with the references' current |
| strings | | 1, and 2 in fencephase2's files | | the circuit described |
| dac_units, tap lines | | 448, 64 taps | | `spice/fp_dac_taps.txt` |
| gain | | 2.977 | 2.972 to 2.980 | same sweep, against the tap table's DAC voltage |
| offset | mV | 2.26 | 1.56 to 3.34 | same sweep, untrimmed buffer offset included |
| vgb_fit | V | 1.00 | 1.00 | bench condition |
| body | | 0.896 | 0.890 to 0.902 | one load at VGB 1.05 V, varactor branch held |
| cv_min, cv_slope, cv_channel, v0, vw, q_knee | | v0 0.341 V | v0 0.253 to 0.414 V | fit of the whole load |
| rs_on, rs_off, rs_peak, v_peak, w_peak | ohm, V | 11.1, 16.8, 5.1, 0.48, 0.14 | rs_peak 4.4 to 5.6 | fit of the whole load, RF path included |
| c_dispersion, r_dispersion | | -0.19, -0.57 | -0.21 to -0.18, -0.61 to -0.52 | fit over 57, 60.5 and 64 GHz |
| fit_frequency | GHz | 60.5 | 60.5 | fixed |
| l1, l2 | pH | 165, 120 | drawn | `.param` line of `spice/fp_load.spice`, or of `spice/fencephase2.spice` for its stages |
| coil_q, q_frequency | | 15 at 60.5 GHz | fixed | coil model |
| ripple_h_1mhz, ripple_h_10mhz | | 0.0047, 0.0021 | 0.0045 to 0.0058, 0.0011 to 0.0040 | AC run from VDD to both control nodes at code 32 |
| zc1 (each set) | ohm | 0.45 - j73.4 at 57 GHz, 0.45 - j69.5 at 60 GHz, 0.46 - j64.7 at 64 GHz | -j63.3 to -j76.9 at 60 GHz | C1 with its wire, from the probed nodes of the load |
| cdc_a to cdc_d (each set) | | B = 0.58 + j4.21 ohm, C = j4.01 mS at 60 GHz | B 0.58 + j3.99 to j4.38 ohm at 60 GHz | DC block two-port from RF to L2, least squares over the control sweep |
| s11 to s44 (each set) | | S41 = -0.018 - j0.025, abs(S11) = abs(S44) = 0.059 at 60 GHz, abs(S44) = 0.073 at 64 GHz | | hybrid four-port with the top level's wire loads, the mean of Sij and Sji |

The varactor parameters are fitted together and trade against each other from corner to corner, so read them as a set rather than one by one.

### Fitting and agreement

The `model` bench of `signoff/fencephase.toml` (`benches/model_bench.py`) fits and checks the model at the corner that signoff gives it, on the same cells as every other bench (varactor, DAC, buffer and filter extracted). It runs five decks:

| Deck | What it gives |
|---|---|
| `model_control.sp` | DAC, buffer and filter into both loads over 64 codes at DC, with the references' current, and the VDD transfer at code 32 |
| `model_load.sp` | both loads of fencephase and one load of each fencephase2 stage, each pair behind a filter of its own, driven at their RF pins against control voltage from 0.20 to 1.00 V in 10 mV steps at 57 to 64 GHz in 0.5 GHz steps, with the nodes between Cdc, L2, C1 and L1 probed, and fencephase's loads again at VGB 1.05 V |
| `model_hybrid.sp` | the hybrid's four-port with the wire loads of the top level, and fp_interstage as a two-port |
| `model_circuit.sp` | the whole fencephase over 64 codes at 57 to 64 GHz, and at 60 GHz with VGB at 0.98 and 1.02 V |
| `model_circuit2.sp` | both fencephase2 stages, uncoupled and on their own loads, over 64 codes at 60 GHz with VGB at 1.00, 0.98 and 1.02 V |

The gain and offset are fitted to the control voltage against the tap table's DAC voltage. The DC block's two-port and C1 are measured on the probed load at each frequency of a set (`doc/notes/model_load_two_port.md`). The varactor branch is fitted at 57, 60.5 and 64 GHz at VGB 1.00 V, and body from the load at 1.05 V with the branch held. The fitting code is `model/fit_params.py`. The bench then runs the model in Icarus (`tb/fencephase_model_sweep_tb.sv` and `tb/fencephase2_model_sweep_tb.sv`) and compares it with the transistors. The operating points of the decks follow `doc/notes/model_bench_operating_points.md`.

The figures below are from the CI run at dfd7f5e (`.ci/run` on a clean clone, extracted core). The first row is the specification's, rows marked own are the project's, and the rest are printed.

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Phase error at 60 GHz, worst of 64 codes (deg) | at most 4 | 0.59 | 0.66 | 0.39 | 0.85 | 0.47 |
| Phase error at 57 GHz (deg, own row) | at most 4 | 1.11 | 1.30 | 1.08 | 1.06 | 0.87 |
| Phase error at 64 GHz (deg, own row) | at most 4 | 1.14 | 1.22 | 0.78 | 1.43 | 0.91 |
| Phase error at 60 GHz, VGB 0.98 V (deg, own row) | at most 4 | 0.60 | 0.67 | 0.40 | 0.85 | 0.47 |
| Phase error at 60 GHz, VGB 1.02 V (deg, own row) | at most 4 | 0.76 | 0.80 | 0.49 | 0.88 | 0.59 |
| S11 and S22 at 60 GHz, largest vector difference (own row) | at most 0.01 | 3.3e-4 | 4.1e-4 | 2.7e-4 | 6.8e-4 | 3.9e-4 |
| Loss error at 60 GHz, worst of 64 codes (dB) | | 0.10 | 0.11 | 0.07 | 0.13 | 0.07 |
| Worst loss at 60 GHz, model / transistors (dB) | | 7.54 / 7.56 | 8.32 / 8.28 | 8.34 / 8.29 | 7.07 / 7.15 | 7.14 / 7.17 |
| Control voltage, worst of 64 codes (mV) | | 0.274 | 0.228 | 0.342 | 0.264 | 0.329 |
| Load fit at VGB 1.00 V, reflection phase over the codes' control voltages (deg) | | 1.09 | 1.34 | 1.09 | 1.27 | 0.81 |
| Load fit at VGB 1.05 V with body (deg) | | 1.59 | 2.17 | 1.66 | 1.60 | 1.07 |
| Body coefficient | | 0.896 | 0.896 | 0.890 | 0.902 | 0.896 |
| Ripple phase at 1 MHz, model / `ripple` bench (deg) | | 0.103 / 0.098 | 0.075 / 0.077 | 0.105 / 0.105 | 0.093 / 0.088 | 0.057 / 0.058 |
| Ripple phase at 10 MHz, model / `ripple` bench (deg) | | 0.046 / 0.044 | 0.017 / 0.017 | 0.023 / 0.023 | 0.071 / 0.067 | 0.043 / 0.043 |
| Bench CPU time (s) | | 299 | 284 | 297 | 295 | 247 |

The specification holds the phase error at 60 GHz to 4 deg at every corner, and the project holds the other frequencies and gate biases to the same. The model's ripple figure uses the local slope at the control voltage of code 32 and the AC rejection, while the `ripple` bench uses the slope between codes 31 and 33 and the transient amplitude, which explains the few percent between them. The band edges carry up to about twice the error at 60 GHz. The varactor's change with frequency rests on one dispersion term each for capacitance and resistance. The bench also runs the model's equations in Python and holds the Icarus model to them (within 4e-9 deg, printed as `model_equation_mismatch_deg`), which checks only that the two are the same equations.

![Model and transistors over the codes at the five corners](plots/model.png)

### fencephase2's model

`fencephase2_model` has the single stage's ports, with code_a and code_b in place of code and vctl_a and vctl_b in place of vctl. Its stages read their own files, PARAM_FILE_A and PARAM_FILE_B (defaults `model/typical_stage_a.params` and `model/typical_stage_b.params`), which the model bench fits with each stage's load sizes from the `.param` lines of `spice/fencephase2.spice` and with two strings on the references. WIRE_FILE (default `model/typical_interstage.params`) holds the interstage two-port (s11, s21 and s22 of fp_interstage, reciprocal) in the same four sets. The plusargs are `fencephase2_params_a`, `fencephase2_params_b` and `fencephase2_wire`. The model cascades stage A, the interstage two-port and stage B from their S11, S21 and S22, so the reflections between the stages are part of the result.

The bench compares each stage's S11 and S22 with the transistors before it compares the cascade, and then the 127 states of the sequential map (P = 0 to 126) against the transistor stages cascaded with the simulated interstage two-port. VGB 1.02 V gives the largest error at every corner. The figures below are from the same CI run.

| Figure | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Stage A phase error at 60 GHz, worst of 64 codes (deg) | | 0.73 | 0.79 | 0.46 | 1.06 | 0.56 |
| Stage B phase error at 60 GHz, worst of 64 codes (deg) | | 0.62 | 0.68 | 0.40 | 1.04 | 0.49 |
| Each stage's S11 and S22, largest vector difference (own row) | at most 0.01 | 3.5e-4 | 4.6e-4 | 3.0e-4 | 7.3e-4 | 4.1e-4 |
| Phase error over 127 states, VGB 1.00 V (deg, own row) | at most 4 | 1.08 | 0.96 | 0.47 | 1.60 | 0.91 |
| Phase error over 127 states, VGB 0.98 V (deg, own row) | at most 4 | 0.89 | 0.90 | 0.49 | 1.37 | 0.75 |
| Phase error over 127 states, VGB 1.02 V (deg, own row) | at most 4 | 1.60 | 1.66 | 1.02 | 1.86 | 1.26 |
| Loss error over 127 states (dB) | | 0.14 | 0.17 | 0.12 | 0.15 | 0.08 |
| Control voltage with both strings on the references, worst code (mV) | | 0.267 | 0.222 | 0.331 | 0.257 | 0.317 |

### Icarus and Verilator

The model compiles in Icarus and in Verilator. `make model_simulators` runs both sweeps (`tb/fencephase_model_sweep_tb.sv` and `tb/fencephase2_model_sweep_tb.sv`) in both simulators on the committed typical files and compares the printed tables line by line (`model/compare_simulators.py`). Verilator builds with `--binary --timing`. On the tree of 89507e0, both tables agree to the last printed digit:

| Sweep | Lines compared | Largest difference | Icarus run | Verilator build, run |
|---|---|---|---|---|
| fencephase, 64 codes at 57, 60 and 64 GHz and at VGB 0.98 and 1.02 V, and ripple at 1 and 10 MHz | 322 | 0 | 0.31 s | 27.2 s, 0.05 s |
| fencephase2, both stages at 64 codes and 127 states at three gate biases | 445 | 0 | 0.47 s | 39.1 s, 0.09 s |

The tools were Icarus Verilog 13.0 (stable) and Verilator 5.046 (2026-02-28). The comparison's tolerance is 1e-6 in every column. Verilator needs a comment mark after the number on a parameter line for its `$sscanf`, which the reader appends.

### Using the model in a chip-level bench

Make the parameter files of the corner you need, then compile the model with your bench and name the files at run time:

    make all
    signoff sim signoff/fencephase.toml model --corner slow_hot --out build/model_slow_hot
    iverilog -g2012 -o chip.vvp model/fencephase_model.sv chip_tb.sv
    vvp -n chip.vvp +fencephase_params=build/model_slow_hot/spec/model/slow_hot/fencephase_slow_hot.params

```systemverilog
fencephase_model #(.PARAM_FILE("fencephase_slow_hot.params")) shifter (
    .code(code), .vgb(1.0), .frequency_hz(60e9), .ripple_v(vdd_ripple), .ripple_hz(1e6),
    .vctl(vctl), .phase_deg(phase_deg), .loss_db(loss_db),
    .s11_re(), .s11_im(), .s21_re(s21_re), .s21_im(s21_im), .s22_re(), .s22_im()
);

fencephase2_model #(
    .PARAM_FILE_A("fencephase2_slow_hot_stage_a.params"),
    .PARAM_FILE_B("fencephase2_slow_hot_stage_b.params"),
    .WIRE_FILE("fencephase2_slow_hot_interstage.params")
) shifter2 (
    .code_a(code_a), .code_b(code_b), .vgb(1.0), .frequency_hz(60e9), .ripple_v(0.0), .ripple_hz(1e6),
    .vctl_a(), .vctl_b(), .phase_deg(phase2_deg), .loss_db(loss2_db),
    .s11_re(), .s11_im(), .s21_re(), .s21_im(), .s22_re(), .s22_im()
);
```

The same run folder holds all four files of the corner. `model/typical.params`, `model/typical_stage_a.params`, `model/typical_stage_b.params` and `model/typical_interstage.params` are the typical files, copied by `make model_params` from the model bench's run. The logic benches read them, and the model bench's own rows, typical only, fail when they no longer match the fit: `model_params_committed` on the static phase (at most 0.1 deg) and `model_params_committed_ripple` on the two ripple terms (at most 2%), which leave the static phase alone. Fit again with `make model_params` after any change to a block.

For array simulation at RF, `make touchstone CORNER=typical` writes the two-port S-parameters of every code from the sparams bench, and of every phase word of fencephase2 from the cascade bench, as Touchstone files in `build/touchstone/` (see the README).

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, where the named check must fail while it passes without the patch. The five faults of `signoff/fencephase.toml` were caught in the CI run at commit dfd7f5e, with the figures below, in 259 s for the faults stage. The divider and Miller plate faults belong to `signoff/fp_buffer.toml`, which `.ci/run` runs as well (figures from the same CI run). The divider slip is planted a second time in `signoff/fencephase.toml`, where the model bench's fit shows it. Its fitted gain falls to 2.482 at typical, and the committed typical parameter files, which no longer describe the circuit, then differ from the run's fit by 61.5 deg (row `model_params_committed`, typical only, so the faulted run is one model bench).

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/miller_on_mirror.patch` | Miller capacitor returned to the mirror node instead of the nulling resistor, schematic and layout | row buffer_pm, -76.2 to -68.7 deg at the five corners |
| `tests/faults/divider_three_over_two.patch` | buffer divider drawn and netlisted with three strips over two, so the gain falls to 2.5 while DRC and LVS stay clean | own row buffer_gain of `signoff/fp_buffer.toml`, 2.479 to 2.485 at its three corners on the extracted buffer; the model bench's fitted gain moves with it, so the model row alone cannot see it |
| `tests/faults/miller_plate_open.patch` | Metal5 strap stops short of the Miller capacitor | LVS of fp_buffer in `signoff/fp_buffer.toml` |
| `tests/faults/vss_strap_single_cut.patch` | the varactor capacitor's VSS strap keeps its metal but only one cut a level, while DRC and LVS stay clean | own row rf_path_typical, 38.5 ohm against at most 2.9 ohm |
| `tests/faults/divider_three_over_two.patch`, fault `divider_in_the_model_fit` | the same slip in `signoff/fencephase.toml` | own row model_params_committed, 61.5 deg against at most 0.1 deg, with the model bench's fitted gain at 2.482 |
| `tests/faults/shadow_on_update.patch` | shadow register takes CODE_IN on UPDATE instead of LOAD | row logic_bench, 70 failures in the logic bench |
| `tests/faults/phase_word_no_hold.patch` | fencephase2_ctrl maps P = 127 without the hold at 126, so CODEB wraps to 0 | row logic_bench, 14 failures in the logic bench (7 on RTL, 7 on gates, one of each from the check around fencephase2_model, where P = 127 gives 6.7 deg against 116.0 deg at P = 126) |

## fencephase2, two stages for 180 degrees

fencephase2 cascades two fencephase stages to reach at least 180 degrees at every corner. RF leaves stage A straight into stage B over an estimated interstage wire, and each stage keeps its own DAC, buffer and filter. A 7-bit phase word P sets both stages through fencephase2_ctrl, so that only one stage is ever between its end codes. The top level is `spice/fencephase2.spice` and the controller is `rtl/fencephase2_ctrl.sv`.

```
 RFIN ─► fencephase stage A ─► interstage wire ─► fencephase stage B ─► RFOUT
          ▲ CODEA[5:0]                              ▲ CODEB[5:0]
 CLK, RST_N, PHASE_IN[6:0], LOAD, UPDATE ─► fencephase2_ctrl
```

### Ports

| Port | Level | Notes |
|---|---|---|
| RFIN, RFOUT | 50 ohm | stage A's input and stage B's output, open at DC as in fencephase. The interstage net has its own 10 kohm rhigh to VSS in fp_interstage. |
| VDD, VSS | 1.08 to 1.32 V | shared by both stages and the controller |
| CODEA[5:0], CODEB[5:0] | VDD logic | stage codes, from fencephase2_ctrl |
| VREFH, VREFL | 0.30 V, 0.10 V | shared by both DAC strings, which draw 13.5 uA together |
| VGB | 1.00 V | shared by both stages |
| IBIASA, IBIASB | 10 uA each | one bias current for each stage, drawn out of the pin as for fencephase |
| CLK, RST_N, PHASE_IN[6:0], LOAD, UPDATE | VDD logic | controller inputs |

The reference, gate-bias and IBIAS limits of fencephase hold for each stage. In the testbenches both strings hang on one VREFH and one VREFL source, each behind 100 ohm, so every two-stage figure below carries the 1.35 mV drop that both strings make there together.

### Controller and code map

fencephase2_ctrl has a 7-bit shadow register and two 6-bit active registers. PHASE_IN is taken into the shadow register at a rising CLK edge while LOAD is high. At a rising edge while UPDATE is high, the mapped codes of the shadow word are copied to CODEA and CODEB together, so both buses change on the same edge. LOAD and UPDATE in the same cycle take the old shadow word. RST_N clears every register asynchronously, which gives P = 0.

| P | CODEA | CODEB | State |
|---|---|---|---|
| 0 to 63 | P | 0 | stage A moves, stage B rests at code 0 |
| 64 to 126 | 63 | P - 63 | stage A rests at code 63, stage B moves |
| 127 | 63 | 63 | held at 126 |

P = 127 is held at 126, because CODEB = P - 63 = 64 would wrap to 0 in six bits and drop the phase by a whole stage. The 127 states P = 0 to 126 are monotonic in phase. The phase against P is S-shaped within each stage (see the plot below), so a chip that wants equal steps in degrees maps its beam angle to P through a table from the Touchstone files or the cascade run.

fencephase2_ctrl runs through the same ORFS flow script as fencephase_ctrl (`bash flow/run_flow.sh fencephase2_ctrl`, in `build/flow_fencephase2_ctrl/`), on the same 140 um die and with the same 20 ns clock and 4 ns port budgets (`flow/controller.sdc`). It holds 73 cells (1459 um2 in Yosys at typical). On the routed layout OpenSTA gives a worst slack of 0.609 ns at the slow Liberty corner and 0.137 ns at the fast one, both set by hold, with setup slack above 14 ns, and the router leaves no violation (`bash flow/run_flow.sh fencephase2_ctrl` on the tree of commit 8ebc4cc, which the `flow2` bench runs for the own rows `ctrl2_slack_slow`, `ctrl2_slack_fast` and `ctrl2_route`). The logic bench checks every P from 0 to 127 on RTL and on the gates, every one-step move, LOAD and UPDATE during a step, and that no output is unknown after reset with every input unknown.

### The cascade's load

Each stage of fencephase2 takes its own load through fp_load's parameters, set on `.param` lines of `spice/fencephase2.spice`:

| Stage | L1 | C1 | L2 |
|---|---|---|---|
| fencephase (single stage) | 165 pH | 4.75 um | 120 pH |
| fencephase2 stage A | 125 pH | 4.7 um | 100 pH |
| fencephase2 stage B | 210 pH | 4.9 um | 110 pH |

The single stage's load gives 88.3 deg at 64 GHz at fast_hot and 86.3 deg at the ss/bcs crossing at 85 C, so two such stages would cascade to less than 180 deg. In the sequential map only one stage is at its lossy mid codes at a time, and the other sits at an end code, so a stage of fencephase2 can carry more peak loss than the single product's 9 dB row (9.5 and 9.8 dB alone) for more range. The loss variation is then the binding row. It is one stage's variation plus the gap between the loss at code 0, L(0), and at code 63, L(63), because P = 0 puts both stages at code 0 and P = 126 both at code 63. L(0) follows the varactor's inversion resistance over the corners, while L(63) hardly moves. Stage A's load puts its L(63) under its L(0), and stage B's load puts its L(0) under its L(63), at every corner, so the two gaps cancel and the pair's variation is about the larger stage's own. With one load in both stages, no size met both the range and the variation row (`doc/notes/cascade_load_stage_pair.md` and the two notes it names).

### Results

Every row is from the CI run at commit dfd7f5e (`signoff run signoff/fencephase.toml` on a clean clone, 23 min 32 s for the whole of `.ci/run` on 8 cores). The power row averages VDD, both strings, VGB and the controller over 10 clock periods at P = 0 and at P = 126, each with a load and an update. The controller takes 19.6 uW of the 0.236 mW. Every run simulates the varactor, DAC, buffer and filter as their extraction, with the hybrid and coils schematic. The rows are the project's own (`signoff/fencephase.toml`).

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Range at 57 GHz, 127 states (deg) | at least 180 | 217.3 | 219.5 | 211.1 | 218.1 | 212.4 |
| Range at 60.5 GHz (deg) | at least 180 | 207.9 | 212.3 | 203.7 | 207.0 | 201.0 |
| Range at 64 GHz (deg) | at least 180 | 200.9 | 208.5 | 199.6 | 197.7 | 191.6 |
| Steps against the phase direction | 0 | 0 | 0 | 0 | 0 | 0 |
| Range at 57 / 60.5 / 64 GHz, least of 10 mismatch samples (deg) | at least 180 | 216.8 / 207.3 / 200.2 | | | | |
| Largest step between states at 60.5 GHz (deg, own row) | at most 4 | 3.60 | 3.77 | 3.66 | 3.74 | 3.86 |
| Insertion loss, worst state, 57 to 64 GHz (dB) | at most 18 | 14.45 | 16.03 | 16.78 | 13.83 | 13.94 |
| Loss variation at 60 GHz (dB) | at most 4 | 3.10 | 3.69 | 3.73 | 3.54 | 2.94 |
| Input return loss (dB) | at least 10 | 21.4 | 22.6 | 22.6 | 19.1 | 19.3 |
| Interstage net's own loss, fp_interstage (dB, printed) | | 0.032 | 0.026 | 0.030 | 0.036 | 0.043 |
| Ripple phase, 50 mV at 1 MHz, P = 32 and 95 (deg) | at most 0.3 | 0.119 | 0.111 | 0.147 | 0.102 | 0.072 |
| Ripple phase at 10 MHz (deg, stretch) | at most 0.3 | 0.053 | 0.024 | 0.032 | 0.077 | 0.054 |
| Settling to 1 deg, worst step (us) | at most 2 | 1.01 | 1.50 | 1.23 | 0.74 | 0.55 |
| Span, settled P = 0 and 126, controller acting (deg) | at least 180 | 207.9 | 212.3 | 203.7 | 207.0 | 201.0 |
| Settled P = 127 against P = 126 (deg) | at most 1 | 4e-05 | 0.002 | 0.0003 | 1e-06 | 5e-08 |
| Power, both control paths and the clocked controller (mW) | at most 0.4 | 0.236 | | | | |

The `step2` bench drives P = 0, 126, 0, 95 and 127 through the gates of fencephase2_ctrl in one transient of the connected pair, on the supply ramp. It reads each stage's control voltage and takes the phase at 60.5 GHz from both stages' S-parameters at that voltage, cascaded with the two-port of fp_interstage. The settling of each step is:

| Step | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| P = 0 to 126 (us) | 0.47 | 0.65 | 0.60 | 0.37 | 0.50 |
| P = 126 to 0 (us) | 0.83 | 1.38 | 1.13 | 0.53 | 0.47 |
| P = 0 to 95 (us) | 1.01 | 1.50 | 1.23 | 0.74 | 0.55 |
| P = 95 to 127 (us) | 0.27 | 0.31 | 0.37 | 0.21 | 0.36 |

The step to P = 95 settles slowest, because it leaves stage B at mid code, where one degree is about 2.5 mV on its control node, while a full-scale step ends at a flat end of each stage's curve. Every settled state holds the control voltages of its mapped codes within half the step to their nearer neighbouring codes (own row `step2_codes`).

At the four crossings (`make crossings` on the tree of commit 2b58445) the worst settling is 1.46 us (ff_wcs_cold) and the smallest span 196.2 deg (ss_bcs_hot), with P = 127 within 0.0022 deg of P = 126. The crossings of the cascade and ripple2 benches are given under Crossings above. A mismatch sample draws each stage apart in the cascade bench. Ten samples at typical keep the range at 64 GHz between 200.2 and 201.3 deg with no step against the phase direction, and the input return loss between 21.22 and 21.49 dB (CI run at dfd7f5e, rows with `_mismatch` in their names). Two seeds at each crossing lower the range by up to 0.8 deg (`make crossings` on the tree of 2b58445).

The cascade bench also runs the connected fencephase2 at P = 0, 32, 63, 64, 95 and 126. For a linear circuit at one operating point the cascade of the parts equals the connected pair by construction, so its two rows (at most 0.001 deg and 0.0001 dB, 4e-6 deg and 3e-7 dB at worst over the corners) check the cascade's bookkeeping and make no claim on interaction between the stages on the chip. In the ten mismatch samples, which those rows do not judge, the difference reaches 0.0025 deg and 0.0029 dB, so the decks do not draw exactly the same circuit there.

![Relative phase and insertion loss of fencephase2 against the phase word](plots/cascade_phase_loss.png)

The plot shows the relative phase of the 127 states at 57, 60.5 and 64 GHz at typical, and the loss at 60.5 GHz at the five corners. It is drawn by the `cascade` step of `doc/plots/make_plots.py` from the cascade folders of the CI run at dfd7f5e (extracted core). Stage A's loss peaks at about P = 17 to 31 and stage B's at about P = 90 to 108, depending on the corner. Between them the flat top of stage A's curve makes the phase change slowly from about P = 45 to 63.

### Using fencephase2 in a chip

`make touchstone CORNER=typical` writes the 127 states as `build/touchstone/fencephase2_typical_p000.s2p` to `fencephase2_typical_p126.s2p`, next to the 64 codes of fencephase (see the README). Each file is the cascade of the two stages' extracted-core runs at that corner with the same run's two-port of fp_interstage. `make touchstone_wide` writes the same states over 40 to 80 GHz. To change the wire, set `interstage_r`, `interstage_l` and `interstage_c` on their `.param` line inside fp_interstage in `spice/fencephase2.spice`. The cascade and model benches simulate fp_interstage from there.

RFIN and RFOUT are open at DC. If your RF path ahead of RFIN or after RFOUT has no DC path of its own, give that net one, as fp_interstage does between the stages.

For chip-level logic simulation, place `fencephase2_model` (see Real-number model) with the three files of your corner.

## Known limits of this release

- The stretch row on input P1dB is met only at slow_hot. With frozen charge it reads 4.07 dBm at typical, on the limit, and 0.68 to 3.03 dBm at the other three corners. The p1db bench's estimated steady-state shift of 0.2 to 0.6 dB puts typical at 3.83 dBm. At slow_hot it reads 4.88 dBm. The gate swing at 4 dBm covers a large part of the C-V transition, and the longer-channel varactor that the loss rows needed swings wider than the first cut, which gave 5.3 dBm at typical. Stretch rows gate nothing.
- The gate side of the varactor's RF path is 2.2 ohm typical and 3.9 ohm with the high-end values, against its 0.5 ohm budget. The loss rows are met with the whole path included.
- C1 is simulated as cap_rfcmim below the 7 um side that the kit states for that model. Against cap_cmim with the kit's terms at 7 um added by hand, no row of either product moves by more than half its margin at slow_hot and fast_hot (`doc/notes/c1_model_range.md`).
- The models serve 57, 60, 60.5 and 64 GHz only, and their ripple term is quasi-static. Use the Touchstone files for other frequencies.
- The buffer offset is untrimmed, so the phase of a given code moves from part to part. Over the ten fixed-seed samples of CI the phase at code 37 has a standard deviation of 1.16 deg, but ten samples give a standard deviation only to about 25 %. A Monte Carlo of the buffer alone over 200 seeds gives 5.0 mV at its output (`doc/notes/buffer_offset_area.md`), which at about 0.39 deg per mV at code 37 would be near 2 deg, the row's limit. A real half of the former spread also needs more area in the divider strips, whose share did not fall.
- The tap table fits the present control path. A change that moves the control voltage of a code by more than about one string unit (1.3 mV at the control node) needs the table made again from new runs, as the buffer's new offset did (`doc/notes/dac_tap_rounding.md`).

No row of the specification is open, and `signoff/pending` is empty.
