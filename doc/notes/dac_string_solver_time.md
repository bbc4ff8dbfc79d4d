# Solver time with the 448-unit string

The first runs with the 448-unit string took far longer than with the 64-unit one, in two separate ways.

## Operating points on Sparse 1.3

The sparams bench took 874 s at slow_cold against 47 s before, with the DAC as its schematic, and the dac bench of `signoff/fp_dac.toml` did not finish in 30 minutes at slow_cold on the drawn DAC. Sparse 1.3 pivots poorly on a chain of 448 short rppd units (w 3 um, l 0.5 um, about 66 ohm each), and at slow_cold each operating point after a code change went through dynamic gmin stepping and then source stepping, with the r3_cmc model warning that its internal nodes passed vmax. A plain string of the same units converged at once, so the pivoting of the string inside the tree is the cause, not the unit. With KLU the same dac deck took 9.8 s at slow_cold on the schematic and gave the same levels to the last digit printed. `signoff/fencephase.toml` and `signoff/fp_dac.toml` therefore add `klu` to every simulation.

## Clocked transients

The power bench at typical did not finish in 30 minutes on KLU with the drawn DAC, against 210 s with the DAC as its schematic. Magic gives every rppd body a node of its own that only capacitors reach, which the extraction ties to ground through 1e15 ohm, and the drawn string has 450 of them against 66 before. The first 1.5 us of the power transient took 43 s on Sparse once those nodes were folded into their units' ends, and did not finish in 8 minutes with them in place. On KLU it did not finish in 15 minutes even with the nodes folded.

`layout/dac_body_nodes.py` now writes `build/extracted/fp_dac_lumped.spice`, where each body's capacitors are split evenly onto the two ends of its unit (98% of Magic's capacitance stays, the rest being the share between a body and its own end, which is across a 66 ohm unit). `signoff/fencephase.toml` simulates that netlist through the cell's `extracted` key. The power and power2 transients switch back to Sparse before their transient, because they run at typical only, where Sparse finds the operating point quickly.
