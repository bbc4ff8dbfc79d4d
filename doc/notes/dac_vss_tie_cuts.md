# Two Via1 cuts where the VSS column meets the dummy tie

The first DRC of fp_dac reported one M2.b and one V1.b violation at (−0.12, 17.8) um. The Metal2 column that ties the inverter sources to VSS and the Metal2 tie of the left dummy resistor both ended on the upper tap strip with a Via1 of their own. The two cuts were 0.245 um apart on centers, which leaves 0.055 um between them against the 0.22 um that V1.b asks for, and the two Metal2 ends formed a notch.

`layout/fp_dac.tcl` now stops the column at the tap strip without a cut and joins it to the dummy tie with one Metal2 box, so the dummy's Via1 carries both.
