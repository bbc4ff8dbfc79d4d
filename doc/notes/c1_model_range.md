# C1 below the fitted range of cap_rfcmim

C1 of fp_load is a square cap_rfcmim whose feed is the widest the plate allows (w − 1.2 µm). fencephase's load has a 4.75 µm side, and fencephase2 has 4.7 µm in stage A and 4.9 µm in stage B. The kit fits cap_rfcmim for 7 to 75 µm a side, so the feed, plate, skin and substrate terms of all three loads are extrapolated. The capacitance itself comes from the same cmim_core area and perimeter model as cap_cmim and is not in question. This note bounds what the extrapolated terms can do to the rows. Under the rule that an in-range construction is adopted if it moves a row by more than half the row's margin, C1 stays as drawn.

## Constructions

Two in-range constructions were compared with C1 as drawn.

The clamped-terms construction is a cap_cmim core of the drawn side inside cap_rfcmim's own network (Lskin with Rskin, Lmim, Rmim, core, Lfeed, and Cox to Csub with Rsub to the substrate). Every term is taken from the kit's formula at max(side, 7 µm) with the drawn feed width (3.5 to 3.7 µm, inside the 1 to 5.8 µm that a 7 µm plate allows). cap_cmim's own 55 mΩ is taken off Rmim, so the series resistance is the kit's. It keeps the drawn capacitance at every corner, because the core tracks cap_carea exactly as cap_rfcmim's does. It leaves out the true size dependence below 7 µm and takes the 7 µm terms in its place. These are larger than the extrapolated ones for every inductance and for Cox, so they bound the parasitics from above with the kit's own fit. With a 7 µm core the construction matches the kit's 7 µm cap_rfcmim within 1e-5 of its impedance at 57 to 64 GHz, which is bookkeeping and checks only that the formulas were copied correctly.

The series stack is two 7 µm cap_rfcmim in series (feed 5.8 µm), the smallest stack inside the fitted range. Its core is 37.31 fF, against 34.60 fF (4.75 µm), 33.89 fF (4.7 µm) and 36.80 fF (4.9 µm) as drawn, so it cannot hold the drawn capacitance, and it gives all three loads the same C1. The stack node has no DC path of its own apart from the model's 1 GΩ, so the study deck ties it to VSS through an rhigh (w 0.5 µm, l 20 µm, about 60 kΩ). It leaves out the wiring between the two capacitors.

Because the stack changes the capacitance, a third set of runs uses the drawn cap_rfcmim at 5.07 µm in every load. That side gives the stack's effective capacitance at 60.5 GHz, so it separates the stack's capacitance step from its construction. It is a reference, not an in-range construction.

| Element (typical cap corner) | As drawn, 4.75 µm | Clamped terms, 4.75 µm core | Series stack, each 7 µm capacitor |
|---|---|---|---|
| Core capacitance | 34.60 fF | 34.60 fF | 74.62 fF |
| Lskin, Rskin | 1.516 pH, 0.188 Ω | 1.672 pH, 0.204 Ω | 1.672 pH, 0.204 Ω |
| Lmim (plate + feed − skin) | 4.695 pH | 5.516 pH | 4.596 pH |
| Rmim | 0.335 Ω | 0.342 Ω | 0.237 Ω |
| Lfeed | 4.047 pH | 4.231 pH | 3.311 pH |
| Cox | 1.846 fF | 2.442 fF | 2.633 fF |
| Csub, Rsub | 52.74 fF, 599.6 Ω | 53.99 fF, 594.7 Ω | 53.99 fF, 594.7 Ω |
| Effective C and R at 60.5 GHz, whole C1 | 36.21 fF, 0.505 Ω | 36.41 fF, 0.527 Ω | 41.44 fF, 0.824 Ω |

Stage A's and stage B's clamped terms differ from the 4.75 µm column only through their feed width (Lmim 5.543 and 5.439 pH, Lfeed 4.257 and 4.153 pH, Rmim 0.346 and 0.332 Ω). The effective values come from an AC run of the capacitor alone in ngspice at the kit's typical cap corner.

## Runs

Every figure below is from `signoff sim signoff/fencephase.toml sparams --corner C --samples 0` and the same for the `cascade` bench, on the tree of commit ce33b13 with only C1 of `spice/fp_load.spice` replaced (and, for the 5.07 µm reference, the C1 sizes on the `.param` lines of `spice/fp_load.spice` and `spice/fencephase2.spice`). The circuit is the extracted core as in the README's runs (varactor, DAC, buffer and filter extracted, hybrid and coils schematic). The as-drawn figures reproduce the CI figures of the README (8.60 dB, 16.68 dB, 3.68 dB at slow_hot, 88.3 deg and 191.7 deg at fast_hot). A row's margin is the distance of its as-drawn figure from the limit at that corner, and a move over half of it is shown in bold.

### slow_hot (worst loss)

| Row | Limit | As drawn | Half margin | Clamped terms | Move | Series stack | Move | 5.07 um reference | Move |
|---|---|---|---|---|---|---|---|---|---|
| loss_max | at most 9 dB | 8.598 | 0.201 | 8.614 | +0.016 | 9.691 | **+1.093** | 9.518 | **+0.919** |
| loss_spread | at most 4 dB | 2.454 | 0.773 | 2.498 | +0.044 | 3.731 | **+1.277** | 3.659 | **+1.205** |
| steer_57 | at least 80 deg | 96.72 | 8.36 | 96.72 | +0.00 | 96.84 | +0.12 | 97.24 | +0.53 |
| steer_60p5 | at least 80 deg | 92.10 | 6.05 | 92.20 | +0.10 | 94.75 | +2.64 | 95.07 | +2.97 |
| steer_64 | at least 80 deg | 89.61 | 4.80 | 89.84 | +0.23 | 95.36 | **+5.75** | 95.39 | **+5.78** |
| match | at least 10 dB | 23.994 | 6.997 | 23.993 | −0.001 | 23.973 | −0.021 | 23.964 | −0.030 |
| cascade_loss_max | at most 18 dB | 16.683 | 0.659 | 16.728 | +0.045 | 18.225 | **+1.542** | 17.875 | **+1.192** |
| cascade_loss_spread | at most 4 dB | 3.676 | 0.162 | 3.750 | +0.075 | 5.483 | **+1.808** | 5.287 | **+1.611** |
| cascade_steer_57 | at least 180 deg | 212.10 | 16.05 | 212.22 | +0.12 | 210.44 | −1.66 | 211.05 | −1.05 |
| cascade_steer_60p5 | at least 180 deg | 204.73 | 12.36 | 205.09 | +0.36 | 207.37 | +2.64 | 207.56 | +2.83 |
| cascade_steer_64 | at least 180 deg | 200.69 | 10.34 | 201.38 | +0.69 | 208.66 | +7.97 | 207.82 | +7.13 |
| cascade_match | at least 10 dB | 22.592 | 6.296 | 22.591 | −0.001 | 22.552 | −0.040 | 22.533 | −0.059 |

### fast_hot (least range)

| Row | Limit | As drawn | Half margin | Clamped terms | Move | Series stack | Move | 5.07 um reference | Move |
|---|---|---|---|---|---|---|---|---|---|
| loss_max | at most 9 dB | 7.700 | 0.650 | 7.707 | +0.006 | 7.976 | +0.275 | 7.985 | +0.285 |
| loss_spread | at most 4 dB | 2.106 | 0.947 | 2.098 | −0.007 | 1.953 | −0.153 | 1.953 | −0.152 |
| steer_57 | at least 80 deg | 99.48 | 9.74 | 99.52 | +0.04 | 101.12 | +1.64 | 101.35 | +1.87 |
| steer_60p5 | at least 80 deg | 93.16 | 6.58 | 93.28 | +0.12 | 96.90 | +3.74 | 97.04 | +3.88 |
| steer_64 | at least 80 deg | 88.30 | 4.15 | 88.50 | +0.20 | 94.33 | **+6.02** | 94.23 | **+5.93** |
| match | at least 10 dB | 18.873 | 4.437 | 18.868 | −0.005 | 18.731 | −0.142 | 18.727 | −0.146 |
| cascade_loss_max | at most 18 dB | 13.906 | 2.047 | 13.910 | +0.004 | 14.076 | +0.170 | 14.052 | +0.146 |
| cascade_loss_spread | at most 4 dB | 2.969 | 0.516 | 2.965 | −0.004 | 3.264 | +0.295 | 3.277 | +0.308 |
| cascade_steer_57 | at least 180 deg | 212.47 | 16.23 | 212.60 | +0.13 | 213.23 | +0.76 | 213.63 | +1.16 |
| cascade_steer_60p5 | at least 180 deg | 201.09 | 10.55 | 201.37 | +0.28 | 205.02 | +3.93 | 205.18 | +4.09 |
| cascade_steer_64 | at least 180 deg | 191.66 | 5.83 | 192.12 | +0.46 | 199.08 | **+7.42** | 198.72 | **+7.06** |
| cascade_match | at least 10 dB | 19.263 | 4.632 | 19.256 | −0.007 | 19.015 | −0.248 | 19.005 | −0.258 |

cascade_loss_spread is worst at slow_cold in the README's table, so the cascade bench was also run there with C1 as drawn and with the clamped terms. The figure moves from 3.688 dB to 3.715 dB (+0.026 dB against a half margin of 0.156 dB).

## Result

The clamped terms move no row by more than half its margin. The largest move is cascade_loss_spread at slow_hot, +0.075 dB against a half margin of 0.162 dB (46 % of it). Every other row moves by less than 10 % of its half margin. The two loss_max rows move by at most 0.045 dB and the range rows by at most 0.69 deg, all toward more range. C1 therefore stays as drawn in all three loads, and nothing in `spice/` changes.

The series stack moves loss_max, loss_spread, cascade_loss_max and cascade_loss_spread at slow_hot and both steer_64 rows by more than half their margins. At slow_hot it fails three rows: loss_max (9.691 dB against 9 dB), cascade_loss_max (18.225 dB against 18 dB) and cascade_loss_spread (5.483 dB against 4 dB). The cause is its capacitance. The stack presents 41.4 fF at 60.5 GHz against 36.2 fF as drawn, and the 5.07 µm reference of equal capacitance reproduces its moves within 0.35 dB and 0.9 deg. What remains (0.17 dB on loss_max, 0.35 dB on cascade_loss_max and 0.20 dB on cascade_loss_spread at slow_hot) is the stack's second feed and its extra 0.32 Ω, which belong to that construction and not to the extrapolation. The stack is therefore no measure of the model's error, and it is not adopted. An in-range stack would need L1 and L2 tuned again in all three loads, and stage A and stage B would lose the different C1 that their pairing relies on.

The bound covers the kit's terms between their extrapolated values and their 7 µm values. It does not cover an effect that the kit's formula lacks at any size. Mismatch samples and the crossings were not run.
