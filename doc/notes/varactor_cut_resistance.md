# Cut resistance of the varactor

The RF current of fp_varactor passes every cut level twice: from the TopMetal2 port down to the gate contacts, and from the source and drain contacts up to the top plate of the local cap_cmim. Magic's extraction is capacitance only, so `layout/fp_varactor.tcl` counts the cuts of both paths in the GDS, takes the typical value of each cut from the kit's `ihp-sg13g2-extract.tech` and writes the sum as `rcut_varactor` in `build/layout/fp_varactor_cuts.spice`. Put it in series with the varactor wherever the extracted cell is simulated.

| Level | Ohm per cut | RF cuts | CTL cuts |
|---|---|---|---|
| TopVia2 | 1.1 | 4 | |
| TopVia1 | 2.2 | 16 | 60 |
| Via4 | 9 | 49 | 592 |
| Via3 | 9 | 49 | 592 |
| Via2 | 9 | 49 | 472 |
| Via1 | 9 | 36 | 472 |
| Cont | 15 on poly, 17 on Activ | 36 | 192 |
| Vmim | no value in the kit | | 400 |
| Path | | 1.63 ohm | 0.19 ohm |

The CTL path is well inside 0.5 ohm because its rails carry no RF budget. The RF path is not. Four Via levels at 9 ohm a cut need about 70 cuts each for 0.5 ohm between them, and every cut array on RF adds its own fringe: the 3.5 um RF stack alone adds 2.8 fF, and halving the RF resistance would take twice the gate contacts and a stack about 5 um wide, which by the same figures adds roughly 4 fF. The cell keeps the RF wiring near the schematic's capacitance instead (`varactor_rf_wiring.md`), and `rcut_varactor` is 1.82 ohm.
