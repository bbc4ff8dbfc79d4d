# Coil pair missing from the hybrid netlist

The first cut of `xschem/fp_coil_pair.sym` only wrote the instance line `XL1 IN THRU CPL ISO fp_coil_pair ...` and left the definition to the `[spice] include` of `spice/fp_coil.spice`. The simulator would have found it there, but `signoff sim` checks each listed cell's own netlist and stopped the hybrid bench with "the schematic of fp_hybrid has no .subckt fp_coil_pair".

The symbol now carries a `spice_sym_def` attribute that reads `spice/fp_coil.spice` into the netlist, so `build/xschem/fp_hybrid.spice` contains the definitions after its own `.ends`. The file stays the single source of the coil models. The `[spice] include` is kept because the loads need `fp_coil`. It is read first, so ngspice prints "redefinition of .subckt fp_coil_pair, ignored" for the copy in the cell netlist. The two copies come from the same file, and the one in the include is current even when the netlist is stale.

Note that xschem only finds the project's own symbols when `PDK` is `ihp-sg13g2`. With another value in your environment the kit's xschemrc stops early, the project folder never joins the library path, and the netlist holds `L1 - fp_coil_pair IS MISSING` while `make netlist` still passes. Run `PDK=ihp-sg13g2 make netlist` if your shell sets another kit.
