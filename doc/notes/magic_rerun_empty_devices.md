# Empty devices after a second Magic run

The second `make build/layout/fp_buffer.gds` wrote a GDS in which every generated device cell was empty, and LVS found no devices. The log showed "Magic error: writing out-of-date timestamp" for each of them. `load fp_buffer` had read the `fp_buffer.mag` of the first run, which named the generated subcells without saving them. Magic made empty cells of those names, and the generators, which give the same name to the same parameters, reused the empty cells.

The script now deletes `fp_buffer.mag` before it loads the cell and saves every cell with `writeall force`. fp_filter met the same cause with a different message (see `magic_rerun_stale_cell.md`).
