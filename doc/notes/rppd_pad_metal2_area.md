# rppd end pads under the Metal2 area

The kit's deck reported 15 violations of M2.d (Metal2 area at least 0.144 um²) at the ends of the divider strips. `sg13g2::rppd` puts a Via1 and a Metal2 pad of 0.36 x 0.37 um (0.133 um²) on each end contact. Only the pads that carry a Via2 or a wider wire were large enough.

`layout/fp_buffer.tcl` now paints a 0.36 x 0.445 um Metal2 box over every end pad, extended away from the resistor body, so each pad holds 0.16 um².
