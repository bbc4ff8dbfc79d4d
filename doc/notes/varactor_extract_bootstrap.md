# Extracting the varactor before its rfmode netlist exists

`signoff/fp_varactor.toml` signs off on `build/extracted/fp_varactor_rf.spice`, which `layout/add_rfmode.py` makes from Magic's extraction. From a clean tree, `signoff extract signoff/fp_varactor.toml fp_varactor` stopped with "FAIL fp_varactor: extracted of fp_varactor: there is no file build/extracted/fp_varactor_rf.spice", and with an empty file in its place with "build/extracted/fp_varactor_rf.spice is empty or is not a file". It wrote no netlist in either case.

The configuration now names the netlist through `[vars] rf_netlist`, and the Makefile runs the extraction with `-D rf_netlist=`, which leaves the cell on Magic's netlist for that one command. `signoff run` still reads the rfmode=1 netlist. Run `make build/extracted/fp_varactor_rf.spice` rather than `signoff extract` by hand.
