# Cascade load with its own size in each stage

In the sequential map of fencephase2 (CODEA = min(P, 63), CODEB = P − CODEA) stage A sweeps its codes while stage B sits at code 0, and stage B sweeps while stage A sits at code 63. The lowest-loss state of the cascade is therefore P = 63 (A at code 63, B at code 0) when stage A has its lowest loss at code 63 and stage B its lowest at code 0. The variation at 60 GHz is then the larger of the two stages' own variations, with nothing added for |L(63) − L(0)|. With the same load in both stages one of the two conditions fails at every corner, because L(63) is nearly fixed while L(0) moves from about 4.3 dB (fast_cold) to about 7.2 dB (slow_hot), and the cascade pays one stage's variation plus |L(63) − L(0)|. A stage A whose L(63) lies below its L(0) at every case, and a stage B whose L(0) lies below its L(63) at every case, remove that term.

## Load

| Stage | L1 | C1 | L2 |
|---|---|---|---|
| A | 125 pH | 4.7 µm | 100 pH |
| B | 210 pH | 4.9 µm | 110 pH |

Stage A has a short L1 and a small C1, which puts L(63) at 5.4 to 5.5 dB, under its L(0) of 5.3 to 8.2 dB. Stage B has a long L1, which puts L(63) at 6.9 to 7.3 dB, above its L(0) of 4.3 to 7.2 dB. VREFL, VGB and the RF path are unchanged.

## What was run

All figures are from trial runs on the extracted core, not from the signed-off benches. The table below comes from full single-stage sparams runs of each stage's load at the nine cases, cascaded in scikit-rf in the sequential map with the interstage pi (0.1 Ω and 25 pH, 4 fF at each end). Without the wire the figures move by at most 0.06° and 0.01 dB, and the return loss rises to 19.6 dB.

The pair was found on a library of 247 loads. Each stage was formed in scikit-rf from the hybrid's four-port (the hybrid bench at the case) and the reflection of fp_load swept over the control voltage, at the control voltage of each of the 64 codes taken from a full single-stage run. The composition matches the full runs of this pair within 0.12° and 0.013 dB. Every pair (A, B), including A = B, was screened by the sum of the stage ranges and by the variation that the stage figures give when added in dB, then cascaded.

| Run (build/work_attempts) | Contents |
|---|---|
| full_a125_47_100, full_b210_49_110 | full single-stage sparams of stage A's and stage B's load, nine cases |
| full_a135_47_100 | full single-stage sparams of the runner-up stage A (L1 135 pH), nine cases |
| base_typ, base_rest | full single-stage sparams at the single stage's load, nine cases |
| hybrid | hybrid four-port, nine cases |
| lib1, lib2, lib4 | load-only sweeps of 120, 84 and 45 loads (C1 4.4 to 5.2 µm, L1 125 to 230 pH, L2 90 to 135 pH), nine cases (ff_lowv_hot shares fast_hot's load sweep in lib4, because the load sees no supply) |

## Result

| Case | Range 57 / 60.5 / 64 GHz | Worst loss (dB) | Variation 60 GHz (dB) | Input RL (dB) | A: L(0), L(63), own variation (dB) | B: L(0), L(63), own variation (dB) |
|---|---|---|---|---|---|---|
| typical | 217.9 / 208.5 / 201.5° | 14.37 | 3.09 | 21.3 | 6.48, 5.39, 3.09 | 5.44, 7.02, 3.00 |
| slow_cold | 220.6 / 213.4 / 209.6° | 15.92 | **3.69** | 22.5 | 7.44, 5.44, 3.69 | 6.52, 7.19, 2.97 |
| slow_hot | 212.4 / 205.0 / 201.0° | **16.67** | 3.68 | 22.6 | 8.17, 5.46, 3.68 | 7.21, 7.23, 2.31 |
| fast_cold | 218.4 / 207.2 / 198.0° | 13.80 | 3.61 | **19.1** | 5.31, 5.42, 2.81 | 4.31, 6.95, 3.51 |
| fast_hot | 212.7 / 201.3 / 191.9° | 13.90 | 2.98 | 19.3 | 6.13, 5.47, 2.67 | 4.91, 7.04, 2.97 |
| ss_bcs_cold | 215.2 / 204.2 / 194.9° | 13.85 | 2.97 | 19.3 | 6.21, 5.35, 2.89 | 4.99, 6.93, 2.96 |
| ss_bcs_hot | 208.3 / 197.3 / **188.1°** | 14.49 | 2.88 | 19.4 | 6.94, 5.38, 2.87 | 5.57, 7.00, 2.43 |
| ff_wcs_cold | 225.6 / 218.5 / 214.9° | 15.19 | 3.61 | 22.6 | 6.52, 5.52, 3.52 | 5.73, 7.28, 3.60 |
| ff_lowv_hot | 212.7 / 201.3 / 191.9° | 13.90 | 2.98 | 19.3 | 6.13, 5.47, 2.67 | 4.91, 7.04, 2.97 |

The pair meets both rows at the nine cases with their design targets: 188.1° against 184°, 3.69 dB against 3.8 dB, 16.67 dB against 17 dB, and 19.1 dB of return loss against 15 dB. No case shows a reversal. At every case but fast_cold the variation equals, within 0.01 dB, the larger of the two stages' own variations, so the |L(63) − L(0)| term is gone. At fast_cold stage A's L(0) sits 0.11 dB under its L(63), and that adds to stage B's 3.51 dB. Stage B's two ends are nearly level at slow_hot (7.21 and 7.23 dB), so a further step of either load in that direction brings the term back.

Alone, stage A gives at least 89.6° (ss_bcs_hot), at most 9.52 dB and 3.69 dB, and at least 18.7 dB of return loss, and stage B gives at least 96.0°, at most 9.78 dB and 3.60 dB, and at least 19.4 dB. The stages carry more loss than the single stage's 9 dB row, which holds for fencephase with its own load and is not changed here. The 1.5° that the plan allots to stage mismatch and interaction is not in these figures, and mismatch samples were not run.

| Loads | Worst range at 64 GHz | Worst loss | Worst variation at 60 GHz |
|---|---|---|---|
| A 125/4.7/100, B 210/4.9/110 (full runs) | 188.1° (ss_bcs_hot) | 16.67 dB (slow_hot) | 3.69 dB (slow_cold) |
| A 125/4.8/105, B 210/4.9/110 (composition) | 184.5° (ss_bcs_hot) | 16.33 dB (slow_hot) | 3.62 dB (ff_wcs_cold) |
| A 135/4.7/100, B 215/4.9/115 (A full, B composition) | 187.4° (ss_bcs_hot) | 16.68 dB (slow_hot) | 3.74 dB (fast_cold) |
| same load in both, best over the library (composition) | 187.0° (ss_bcs_hot) | 17.11 dB (slow_hot) | 4.51 dB (slow_hot) |

Sizes are given as L1 pH, C1 µm, L2 pH. The loads above lie on the sweep grid, so a finer step may gain a little on either row.
