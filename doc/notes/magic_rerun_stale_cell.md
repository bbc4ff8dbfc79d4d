# Magic rerun loads the last layout

The second run of `layout/fp_filter.tcl` in `build/layout/` stopped while writing the GDS with "Failure to read entire subtree of the cell. Failed on cell cap_cmim_8QM4C9". `load fp_filter` had read the `fp_filter.mag` of the first run, whose generated subcells had never been saved, and the new devices were drawn on top of the old ones. The script now deletes `fp_filter.mag` before it loads the cell, and saves every cell with `writeall force`, so each run starts empty and leaves a `.mag` that can be opened.
