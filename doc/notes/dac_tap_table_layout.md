# DAC string and switch tree from the tap table

`layout/fp_dac.tcl` reads `spice/fp_dac_taps.txt` each time it runs and draws the string and the tree from it. It takes the `units` line, the `unit` width and length and the 64 code lines, and ignores `steepest`. When the table changes, rebuild the schematic with `xschem/fp_dac_sch.py` and the layout with `make build/layout/fp_dac.gds`. You do not need to edit the script.

## String row

The string is one row of N + 2 rppd units: a dummy, RU[0] to RU[N−1] and a dummy. Current runs along the row. The units are painted in the top cell as resistor bodies (`ppolyres`) with a contacted poly head between each pair of neighbours, and the heads are shared. Rppd.c asks for exactly 0.20 um between the SalBlock and every Cont, so a shared head is 0.56 um long (0.20 + 0.16 + 0.20) and the row pitch is L + 0.56 um. Each head is W tall and holds one column of contacts under a 0.29 um Metal1 strip. The two end heads are 0.43 um long.

Generated `sg13g2::rppd` cells were not used, because every cell carries two heads of its own and needs 0.52 um to the next cell. A row of them would be about twice as long. Magic still extracts one rppd of W x L for each body between two heads, and `layout/rppd_extblock.py` covers the whole row with one EXTBlock rectangle.

Head h lies h pitches right of the left dummy's outer head, so string node S[j] is head j + 1. VREFL is head 1 and VREFH is head N + 1. Each dummy is shorted by a Metal1 strip across both of its heads, so it sits on VREFL or VREFH and LVS drops it. VREFL and VREFH come up on Metal2 pads above their heads, where the port labels sit on plain Metal2.

## Switch tree

Leaf switch k is placed under the head of its tap, with its upper strip on the head's column. A Metal2 stub runs straight up from the leaf to a Via1 at the bottom of the head. Every higher switch sits midway between the two switches of its pair, so the tree follows the spacing of the taps.

Leaves are kept at least 2.0 um apart, the spacing at which the switch rows of the earlier uniform layout passed DRC. Where two taps are closer than that, the script pushes the leaf to the right and joins it to its tap with a Metal2 jog. Each leaf in a run of pushed leaves gets its own track, 0.6 um apart, and the string row is raised to make room. The log then reports the number of tracks. Neither the present table nor the uniform one needs a jog, because their closest taps are 4.24 um and 2.06 um apart.

## Cell size

| Table | Units | Unit W x L | Pitch | Cell |
|---|---|---|---|---|
| `spice/fp_dac_taps.txt` | 448 | 3 x 0.5 um | 1.06 um | 511.15 x 26.2 um |
| uniform (code k at tap k) | 64 | 1 x 1.5 um | 2.06 um | 170.11 x 26.2 um |

The 0.95 pF cap_cmim (25 x 25 um) at the right end sets the height.

## Checks

`signoff run signoff/fp_dac.toml` passes DRC, LVS and LEF with the present table, with the uniform table, and with a test table whose crowded taps needed 11 jog tracks. Magic extracts 915.7 fF of wiring for the present table. The dac bench results are listed below.

| Table | Corner | dac_min_v | dac_max_v | string_uw (uW) | dac_reversals |
|---|---|---|---|---|---|
| present | typical | 0.10067 V | 0.29623 V | 8.00 | 0 |
| present | fast_hot | 0.10073 V | 0.29618 V | 9.54 | 0 |
| present | slow_cold, with `.option klu` | 0.10062 V | 0.29627 V | 6.70 | 0 |
| uniform | typical | 0.10068 V | 0.29622 V | 8.18 | 0 |

The slow_cold run of the present table does not finish on Sparse, as described below. That row was taken by running the same deck and netlist by hand with KLU.

## Problems found

The first build stopped with `couldn't read file "../../layout/.tcl"`. At that time the Makefile listed the tap table as a prerequisite of `build/layout/fp_dac.gds` on a line between the `build/layout/%.gds` pattern rule and its recipe. The recipe then belonged to the explicit rule, where `$*` is empty, and the `build/xschem` rule was written the same way. The Makefile now adds the prerequisite in a rule of its own after both recipes, and `make build/layout/fp_dac.gds` works.

The dac bench on the extracted cell takes 751 s at typical and does not finish within the 30 minutes allowed at slow_cold, so `signoff run signoff/fp_dac.toml` fails on its spec row. The schematic netlist runs the same bench in 9 s. Magic gives every resistor body a node of its own, which is connected only to its parasitic capacitors (about 0.18 fF to the substrate and 54 aF to each of its two heads). `signoff` ties each such node to ground through 1e15 ohm. With 450 of these nodes, Sparse 1.3 fills in the operating-point matrix heavily (313,000 fill-ins, against 6,600 without the capacitors). One operating point then takes 25 s at typical, and 260 s with 1,422 iterations at slow_cold. With `.option klu`, the same netlist runs the whole slow_cold bench in 12.5 s, and at typical KLU gives exactly the same figures as Sparse. This cannot be fixed in the layout, because the Metal1 over the contacts of each head always couples to the body beside it. Raising the string 8.5 um above the tree, beyond Magic's 8 um coupling halo, only reduced the fill-ins to 228,000, so the string stays 2.8 um above the leaf row. Every deck that loads the extracted DAC on Sparse is affected.
