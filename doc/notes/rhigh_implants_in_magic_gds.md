# rhigh implants in Magic's GDS

Magic 8.3.629 writes the rhigh cells of `sg13g2::rhigh` with pSD, SalBlock and PolyRes but with no nSD (7/0) and no EXTBlock (111/0), although the kit's GDS output rules list both. A flat xres box painted by hand is written the same way. Without the two layers the kit's recognition of rhigh fails, and Magic reading the GDS back finds no xres, so LVS sees no resistor. The kit's own rhigh PCell draws nSD and EXTBlock on exactly the pSD box, so `layout/fp_filter.tcl` writes `fp_filter_magic.gds` and copies pSD onto both layers in every rhigh cell to make `fp_filter.gds`.
