# rppd without EXTBlock in Magic's GDS

The first LVS run of `layout/fp_buffer.tcl` found no rppd at all and reported "the resistor at (45.9,11.42) has no EXTBlock (111/0), so it is no device". Magic 8.3.629 writes the cells of `sg13g2::rppd` with GatPoly ends, PolyRes, SalBlock and pSD, but the EXTBLOCK rule of the kit's GDS output style produces nothing for them.

The script now writes the GDS, then reopens it with KLayout and adds EXTBlock in every cell that holds PolyRes. The shape is the resistor poly (PolyRes and the GatPoly ends that touch it) grown by 0.18 um, which is what the kit's output rule describes and equals the pSD box of Magic's cell. Both divider strips and RZ are then recognised, and LVS matches.
