# RF return of the varactor

The varactor's RF current flows from the gate through the channel to CTL, and returns to ground through the 1 pF cap_cmim on CTL. The first drawn cell tied that capacitor's Metal5 bottom plate to the cell's only VSS pin, a Metal1 label on the substrate tap, through a 0.6 um stack with one Via1, Via2, Via3 and Via4. At 9 ohm a cut that is about 36 ohm in series with the varactor. The capacitance-only extraction joins the plate straight to VSS, and the cut count of the time stopped at the capacitor's top plate, so no bench saw it.

The plate is now strapped down to Metal1 under its edge beside the column. The strap is 2.5 um by 26.8 um with 280 cuts on each of Via1 to Via4, and VSS is labelled on its Metal1, where a Metal1 ground plane lands. It stays outside the MIM and adds nothing to the RF node, which extracts 8.31 fF of wiring as before. The return from the plate to the pin counts 0.16 ohm with the kit's typical values and 0.32 ohm with the high-end ones (`varactor_cut_resistance.md`).

The planted fault `tests/faults/vss_strap_single_cut.patch` keeps the strap's metal but leaves one cut a level. The count then reads 38.5 ohm at typical. A typical sparams run on a patched copy (`signoff sim signoff/fencephase.toml sparams --corner typical`, extracted core) gives 21.8 dB of worst loss against 7.98 dB for the strapped cell. DRC and LVS of the patched cell stay clean (`signoff run signoff/fp_varactor.toml --only drc,lvs`), so the row `rf_path_typical` is what catches it.
