# RF path resistance of the varactor

Magic's extraction is capacitance only, so every cut and strip of fp_varactor reads 0 ohm. `layout/fp_varactor_rf_path.py` therefore follows the RF current through the drawn cell, out from the TopMetal2 port and back to the VSS pin, and sums what it crosses with the kit's Magic extraction values (`ihp-sg13g2-extract.tech`). It counts the cuts in the GDS and takes the strips from the drawn dimensions that `layout/fp_varactor.tcl` passes to it. It writes the sum for the typical, high-end and low-end values into `build/layout/fp_varactor_rf_path.spice`, where `rf_path` follows the corner's `rc_corner`. fp_load places `rf_path` in series with the cell in every bench, and the sparams bench prints it as `rf_path_ohm`.

Each part is weighted by the share of RF current that crosses it. The gates draw equal current, and their impedance is far above the path's, so the Metal2 spine is solved as a ladder fed from the RF stack and drained at the 18 gate heads. The end heads carry half a gate each. The source and drain sides carry half the current each, and the left rail's half reaches TopMetal1 through the end bars. The capacitor's bottom plate is taken as fed over its area and drained at the strap.

| Part | Counted | Typical (ohm) | High-end | Low-end |
|---|---|---|---|---|
| TopVia2 | 4 cuts | 0.275 | 0.550 | 0.125 |
| TopVia1 | 16 cuts | 0.138 | 0.250 | 0.062 |
| Via4, Via3, Via2 | 49 cuts each | 0.551 | 1.224 | 0.306 |
| Spine and heads | 0.4 um Metal2, 36 Cont on GatPoly, 36 Via1 | 1.261 | 1.825 | 0.844 |
| Cont on Activ | 192 cuts | 0.089 | 0.115 | 0.042 |
| Metal1 strips | 32 of 7.4 squares | 0.026 | 0.031 | 0.020 |
| Rails and end bars | half the current each side | 0.125 | 0.226 | 0.083 |
| TopVia1 and TopMetal1 to the top plate | 60 cuts | 0.040 | 0.070 | 0.019 |
| Vmim | 400 cuts, no value in the kit's rules | | | |
| Bottom plate and VSS strap | Metal5, 280 cuts on each of Via4 to Via1 | 0.155 | 0.316 | 0.094 |
| Path | | 2.659 | 4.609 | 1.595 |

Vmim has no value in the kit's rules. The cap_cmim model carries its own series resistance.

Two small pieces are left out or simplified. The Metal1 of each gate head, where the current runs about 0.1 um from the gate contacts to Via1, is not counted, because it adds under 0.01 ohm over the 18 heads. The 60 TopVia1 on CTL are taken as sharing the current equally, although the left rail's half reaches only those near the end bars, which would add about 10 milliohm if it used a quarter of them.

The gate side is the tight part. Four Via levels at 9 ohm a cut would need about 70 cuts each for 0.5 ohm between them, and every cut array on RF adds its own fringe. Two trials on the drawn cell (`signoff extract`, RF-net capacitance) showed the price:
- A 6 um top pad with 9 TopVia2 and a 4 um Metal5 with 25 TopVia1 saved 0.20 ohm typical and 0.40 ohm high-end, and added 0.8 fF of RF wiring (8.31 to 9.11 fF).
- Metal3 over the spine with a Via2 column would have saved about 0.28 ohm typical, and added 1.46 fF. It also broke DRC.

At the fast corners each fF at the gate costs about 4 deg of range at 64 GHz, and the load trades range for loss at about 0.09 dB a degree at the slow corners (`loss_rows_rf_path_at_corners.md`). At 0.31 dB an ohm, one fF is then worth about 1.2 ohm, so the cell keeps its 3.5 um stack and Metal2 spine.
