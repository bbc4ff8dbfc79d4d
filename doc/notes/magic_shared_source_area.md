# Source area of units on one CTL net

Magic extracts the 16 units of fp_varactor with the correct drain area (1.02 um² each) but gives the first unit `as=290.7p ps=542u` and the others `as=0 ps=0`. Those are the area and perimeter of the whole CTL net on Metal1, while the drawn source and drain diffusion is 32.6 um² in all. fp_buffer shows the same on its merged nets. The kit's extraction rules have the diffusion resistance classes (`resist ndiffres/active`) commented out, which is the likely cause.

The extracted cell therefore shows 1.40 pF on CTL at 0.6 V and 1 MHz (typical), against 1.17 pF with the drawn source area put back on the first unit, so it carries about 0.23 pF of junction capacitance that the layout does not have. The varactor bench drives CTL from a source, so its C and Q are unaffected. At the level above it adds to the 1 pF local cap on each control node, so keep it in mind when you compare the filter's settling on extracted and schematic netlists.
