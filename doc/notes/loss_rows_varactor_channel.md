# Loss rows at the slow corners: a longer varactor channel

The landed load missed loss_max at slow_cold (9.91 dB) and slow_hot (9.21 dB) and loss_spread at slow_cold (4.65 dB). Re-sizing L1, C1, L2, Cdc and the unit count of that cell did not reach both rows and the range together over the nine cases (the five corners and the four crossings), so the first attempt changed the varactor cell itself. It met every steering and loss row at all nine cases, so no second or third attempt was needed.

## Search

The load was searched on a fast model rather than the full bench. ngspice gave the admittance of the whole fp_varactor cell (units, rhigh and the control-node cap_cmim) over 30 control voltages from 0.298 to 0.879 V and 15 frequencies, and the hybrid four-port, at each of the nine cases. The load and the hybrid reduction, T = S41 + [S42 S43] Γ (I − S_LL Γ)⁻¹ [S21 S31]ᵀ, were then computed in Python, and a differential-evolution search set L1, C1, L2, Cdc and the unit count for the widest worst-case range under a worst-case loss target and a spread of 3.8 dB, with the 3 fF gate estimate. The chosen cell's load was then searched again with 4 fF at the gate (the estimate and 1 fF of drawn wiring) and 0.5 ohm in series. The model reproduced the sparams bench on the landed cell within 0.1 degree and 0.02 dB. The search scripts are not part of the project, and only the sparams bench figures below are figures of record.

Best worst-case range over the nine cases from the search model, one-finger units unless noted:

| Unit (w / l, um) | at 9.0 dB | at 8.6 dB |
|---|---|---|
| 1.0 / 0.13 (landed) | 81.6 | 78.9 |
| 0.5 / 0.13 | 71.4 | 68.8 |
| 2.0 / 0.13 | 85.5 | 81.5 |
| 2.0 / 0.13, two fingers | 79.6 | 76.0 |
| 1.0 / 0.2 | 87.2 | 85.7 |
| 1.0 / 0.3 | | 90.4 |
| 1.0 / 0.4 | | 94.3 |
| 1.0 / 0.5 | | 98.5 |
| 1.0 / 0.8 | | 107.1 |

The landed row matches the result of the review before the drawn core (82.3 and 78.1 degrees). A longer channel wins although its Q at 60.5 GHz falls from 5 to about 1.5 at the high-capacitance end. The non-quasi-static channel of rfmode=1 raises the usable Cmax/Cmin from about 1.9 to about 3, and the wider reactance swing lets the load step down less, so the coils' loss matters less. Wider single-finger units help a little, and more fingers hurt, because the kit model adds gate and fringe terms for each finger.

## Chosen cell and load

The cell is 16 units of w = 1 um, l = 0.5 um, one finger, rfmode=1. l = 0.5 um was taken rather than a longer channel, because the gain flattens beyond it and the model's non-quasi-static description of a long channel at 60 GHz is the least tested part. The unit count hardly matters once L1 follows it. The load is Cdc = 30 um square, L2 = 110 pH, C1 = 4.9 um square and L1 = 190 pH. C1 sets the impedance step, and a 0.2 um change of its side moves the worst loss by about 0.3 dB.

## Nine cases on the schematic

Both columns come from `signoff sim crossings/fencephase_crossings.toml sparams --corner <all nine> --samples 0` on the schematic. The landed column was run on a checkout of the landed commit.

| Case | Landed range 57 / 60.5 / 64 (deg) | Landed loss, spread (dB) | New range 57 / 60.5 / 64 (deg) | New loss, spread (dB) |
|---|---|---|---|---|
| typical | 87.1 / 91.8 / 91.9 | 8.86, 3.61 | 109.0 / 104.2 / 101.4 | 8.01, 2.63 |
| slow_cold | 87.0 / 94.0 / 95.9 | 9.91, 4.65 | 111.6 / 108.1 / 107.1 | 8.25, 2.46 |
| slow_hot | 85.8 / 93.2 / 95.8 | 9.21, 3.98 | 108.5 / 104.9 / 103.6 | 8.29, 1.89 |
| fast_cold | 86.4 / 89.0 / 87.3 | 8.67, 3.39 | 106.5 / 100.7 / 96.7 | 7.76, 3.19 |
| fast_hot | 85.5 / 88.7 / 87.7 | 8.14, 2.93 | 104.5 / 98.6 / 94.4 | 7.82, 2.60 |
| ss_bcs_cold | 79.0 / 84.8 / 86.7 | 9.02, 4.06 | 107.2 / 101.4 / 97.2 | 7.96, 2.61 |
| ss_bcs_hot | 78.1 / 84.3 / 86.6 | 8.40, 3.46 | 104.8 / 98.9 / 94.6 | 8.02, 2.03 |
| ff_wcs_cold | 95.6 / 98.3 / 95.9 | 9.50, 3.88 | 111.8 / 108.6 / 107.7 | 8.03, 3.10 |
| ff_lowv_hot | 85.5 / 88.7 / 87.7 | 8.14, 2.93 | 104.5 / 98.6 / 94.4 | 7.82, 2.60 |

Return loss stays at 18.9 dB or more and no case shows a reversal. The new cell draws more gate leakage from VGB (2.6 nA at fast_hot against the 10 nA row). The larger gate swing of the new load lowers the stretch P1dB at typical from 5.3 to 2.9 dBm (code 63, `p1db` bench).

The drawn cell adds RF-node wiring and cut resistance. On the search model each added fF at the gate costs about 3.8 degrees and saves about 0.24 dB, and each ohm in series costs about 0.3 dB. The figures with the extracted core are in the datasheet.
