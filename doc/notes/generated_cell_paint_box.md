# Generated resistors placed off their grid

The first DRC runs of fp_buffer reported one M1.b and one M2.b violation at the FB via on the divider tap. Every rppd strip sat 0.2 um left of and 0.18 um below its intended position. The script places a generated cell by the lower-left corner of its bounding box, and Magic's box of an rppd cell covers only its paint (the poly ends and the resistor body). The pSD and SalBlock that make the cell 0.9 um wide are made only when the GDS is written, and the offsets had been read from the GDS.

The wires that join the strip ends were made 0.3 um high, so that they cover the end pads and the Via1 pad on the same line, which removed the Metal1 notch. The rppd offsets now come from the paint box (−0.25 and −9.93 um for the divider, −0.25 and −1.43 um for RZ), which removed the Metal2 spacing error. The MOS and cap_cmim offsets were already right, because their wells and plates are paint.
