# DAC string and switch tree from the tap table

`layout/fp_dac.tcl` reads `spice/fp_dac_taps.txt` each time it runs and draws the string and the tree from it. It takes the `units` line, the `unit` width and length and the 64 code lines, and ignores `steepest`. When the table changes, rebuild the schematic with `xschem/fp_dac_sch.py` and the layout with `make build/layout/fp_dac.gds`. You do not need to edit the script.

## String row

The string is one row of N + 2 rppd units: a dummy, RU[0] to RU[N−1] and a dummy. Current runs along the row. The units are painted in the top cell as resistor bodies (`ppolyres`) with a contacted poly head between each pair of neighbours, and the heads are shared. Rppd.c asks for exactly 0.20 um between the SalBlock and every Cont, so a shared head is 0.56 um long (0.20 + 0.16 + 0.20) and the row pitch is L + 0.56 um. Each head is W tall and holds one column of contacts under a 0.29 um Metal1 strip. The two end heads are 0.43 um long.

Generated `sg13g2::rppd` cells were not used, because every cell carries two heads of its own and needs 0.52 um to the next cell. A row of them would be about twice as long. Magic still extracts one rppd of W x L for each body between two heads, and `layout/rppd_extblock.py` covers the whole row with one EXTBlock rectangle.

Head h lies h pitches right of the left dummy's outer head, so string node S[j] is head j + 1. VREFL is head 1 and VREFH is head N + 1. Each dummy is shorted by a Metal1 strip across both of its heads, so it sits on VREFL or VREFH and LVS drops it. VREFL and VREFH come up on Metal2 pads above their heads, where the port labels sit on plain Metal2.

## Switch tree

Leaf switch k is placed under the head of its tap, with its upper strip on the head's column. A Metal2 stub runs straight up from the leaf to a Via1 at the bottom of the head. Every higher switch sits midway between the two switches of its pair, so the tree follows the spacing of the taps.

The switch rows stand 3.3 um apart. Each row has its Dk rail above and its DkB rail below on Metal1, both 0.15 um further from the switches than the gate contacts need, and each gate contact is extended to reach its rail. The Metal2 node wire that joins a pair runs, 0.2 um wide, in the middle of the channel between the DkB rail of its row and the Dk rail of the row below. A VSS strip on Metal1 lies under every node wire, 0.25 um from both rails, and is tied to the VSS column at the inverters. OUT runs over the lower tap strip, which is widened up to 0.25 um from the D5B rail. Every rail is necked to 0.16 um, over 0.5 um of its length, where a stub crosses it.

Leaves are kept at least 2.0 um apart, the spacing at which the switch rows of the earlier uniform layout passed DRC. Where two taps are closer than that, the script pushes the leaf to the right and joins it to its tap with a Metal2 jog. Each leaf in a run of pushed leaves gets its own track, 0.6 um apart and clear of the D0 rail, and the string row is raised to make room. The log then reports the number of tracks. Neither the present table nor the uniform one needs a jog, because their closest taps are 4.24 um and 2.06 um apart.

## Cell size

| Table | Units | Unit W x L | Pitch | Cell |
|---|---|---|---|---|
| `spice/fp_dac_taps.txt` | 448 | 3 x 0.5 um | 1.06 um | 511.15 x 26.2 um |
| uniform (code k at tap k) | 64 | 1 x 1.5 um | 2.06 um | 170.11 x 26.2 um |

The 0.95 pF cap_cmim (25 x 25 um) at the right end sets the height.

## Checks

`signoff run signoff/fp_dac.toml` passes DRC, LVS and LEF with the present table, with the uniform table, and, before the rail coupling change below, with a test table whose crowded taps needed 11 jog tracks. That table has not been rerun on the present wiring. Magic extracts 1,442 fF of wiring for the present table, most of it from the shields to the node wires and rails. The dac bench results are listed below.

| Table | Corner | dac_min_v | dac_max_v | string_uw (uW) | dac_reversals |
|---|---|---|---|---|---|
| present | typical | 0.10067 V | 0.29623 V | 8.00 | 0 |
| present | fast_hot | 0.10073 V | 0.29618 V | 9.54 | 0 |
| present | slow_cold, with `.option klu` | 0.10062 V | 0.29627 V | 6.70 | 0 |
| uniform | typical | 0.10068 V | 0.29622 V | 8.18 | 0 |

The slow_cold run of the present table does not finish on Sparse, as described below. That row was taken by running the same deck and netlist by hand with KLU.

## Rail coupling

Every on switch has its gate on a Dk or DkB rail, and these rails swing to VDD, so VDD ripple reaches the tree's nodes through the wiring capacitance from the rails. At code 32 the rails at VDD are D5 and D0B to D4B. In the first 448-unit layout the rows stood 2.6 um apart and each 0.3 um node wire ran 0.2 um beside two rails over its whole length. The extraction then added enough rail-to-node capacitance that the `buffer_rejection` row (at least 38 dB) was met with only 0.16 dB to spare at slow_hot. The wiring was redrawn as described under Switch tree, with the devices, their sizes and the string row unchanged. The cell size did not change, because the taller tree still fits within the height of the capacitor.

The capacitance below was summed from the fp_dac subcircuit of `cells.spice` in the psrr run, over every C line between a rail and a net other than VSS, VDD or another rail.

| Rail-to-node capacitance | 2.6 um rows | Present wiring |
|---|---|---|
| rails at VDD at code 32 (D0B to D4B, D5) | 36.7 fF | 21.0 fF |
| all twelve rails | 69.5 fF | 40.4 fF |

The figures below were taken with `signoff sim signoff/fencephase.toml psrr --corner C --samples 0` and `signoff sim signoff/fencephase.toml ripple --corner typical --samples 0`, on the extracted core at the given corner.

| Figure | Corner | 2.6 um rows | Present wiring | Schematic DAC |
|---|---|---|---|---|
| buffer_psrr_1mhz_db | typical | 40.73 dB | 42.59 dB | 44.2 dB |
| buffer_psrr_1mhz_db | slow_hot | 38.15 dB | 39.94 dB | |
| phase_1mhz_deg (ripple) | typical | 0.122 deg | 0.098 deg | |

The remaining coupling is mostly at the switches themselves. Every stub crosses one rail, and the Via1 pads of each switch lie within 0.35 um of a rail, so the per-switch part scales with the number of switches in a row, which is why D0B keeps the most. Moving the rails 0.25 um from the switches instead of 0.15 um gave 0.4 fF more, because the channel shields became narrower. Moving the stub of each switch 0.35 um off its gate contact on a Metal2 tab gave no gain either, because the tab then lay beside the other rail, so it was left out.

## Problems found

The first DRC of the shielded tree reported 188 M1.e errors and one M2.b error. M1.e asks 0.22 um between Metal1 lines beside a run longer than 1 um, and the shields were drawn 0.2 um from the rails, so they were moved to 0.25 um. The M2.b error was a 0.1 um gap between OUT and the node wire of the level 5 pair, which no longer lay on the same track after the rows moved. OUT is now drawn on the middle of the level 5 channel.

One trial build with the rails 0.35 um from the switches hung Magic's extraction for more than 10 minutes and was stopped. That spacing was not used.



The first build stopped with `couldn't read file "../../layout/.tcl"`. At that time the Makefile listed the tap table as a prerequisite of `build/layout/fp_dac.gds` on a line between the `build/layout/%.gds` pattern rule and its recipe. The recipe then belonged to the explicit rule, where `$*` is empty, and the `build/xschem` rule was written the same way. The Makefile now adds the prerequisite in a rule of its own after both recipes, and `make build/layout/fp_dac.gds` works.

The dac bench on the extracted cell takes 751 s at typical and does not finish within the 30 minutes allowed at slow_cold, so `signoff run signoff/fp_dac.toml` fails on its spec row. The schematic netlist runs the same bench in 9 s. Magic gives every resistor body a node of its own, which is connected only to its parasitic capacitors (about 0.18 fF to the substrate and 54 aF to each of its two heads). `signoff` ties each such node to ground through 1e15 ohm. With 450 of these nodes, Sparse 1.3 fills in the operating-point matrix heavily (313,000 fill-ins, against 6,600 without the capacitors). One operating point then takes 25 s at typical, and 260 s with 1,422 iterations at slow_cold. With `.option klu`, the same netlist runs the whole slow_cold bench in 12.5 s, and at typical KLU gives exactly the same figures as Sparse. This cannot be fixed in the layout, because the Metal1 over the contacts of each head always couples to the body beside it. Raising the string 8.5 um above the tree, beyond Magic's 8 um coupling halo, only reduced the fill-ins to 228,000, so the string stays 2.8 um above the leaf row. Every deck that loads the extracted DAC on Sparse is affected.
