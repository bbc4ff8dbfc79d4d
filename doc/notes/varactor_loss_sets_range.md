# Varactor loss sets the phase range

The plan expected a varactor with a capacitance ratio of at least 2.2 and a Q of 6 at 60 GHz. With rfmode=1 the kit's sg13_lv nMOS gives a ratio of about 1.75 over the 0.3 to 0.9 V window and a Q of 5 at the high-capacitance end, whatever the finger width, length or count. A first load, sized against a table of one bare unit, reached only about 61 degrees once the whole cell with its bias resistor, local capacitor and wiring was simulated.

The load was then sized by sweeping L1, C1 and L2 over the simulated admittance of the whole fp_varactor cell at 15 frequencies, keeping the range and the reflection loss together. Twenty one-finger units of 1 um with L1 = 200 pH, C1 = 24.6 fF and L2 = 20 pH give 87 to 92 degrees at typical in the sparams bench (schematic), for about 7 dB of load loss. The loss, not the ratio, is the limit, so the insertion-loss row is the tight one at the slow corners.

The slow corners later missed the loss rows with this cell, and the cell was changed to a 0.5 um channel (`loss_rows_varactor_channel.md`).
