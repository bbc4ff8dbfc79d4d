# Cascade load with a lower RF path resistance

In the sequential map of fencephase2 (CODEA = min(P, 63), CODEB = P − CODEA) the loss variation at 60 GHz is one stage's variation plus |L(63) − L(0)| when both stages carry the same load. L(63) is nearly fixed over the corners, while L(0) follows the series resistance at code 0, where the varactor is in strong inversion. Part of that resistance is the drawn RF path of fp_varactor, counted at 2.66 Ω typical, 4.61 Ω at the slow corners and 1.59 Ω at the fast ones. Because the path moves L(0) by about 0.27 dB an ohm and L(63) by about 0.14 dB, a lower path should narrow the corner spread of L(0). This attempt sets the path by hand and re-centres the load.

## What was run

All figures are from trial runs on the extracted core, not from the signed-off benches. Each stage was formed in scikit-rf from the hybrid's four-port (the hybrid bench at the case) and the reflection of fp_load, swept over the control voltage, at the control voltage of each of the 64 codes. The code voltages come from single-stage sparams runs of the full circuit at the same case. At the single stage's load this composition matches the full single-stage sparams run within 0.015° and 0.001 dB at all nine cases. The two stages were then cascaded in scikit-rf in the sequential map with the interstage pi (0.1 Ω and 25 pH, 4 fF at each end).

| Run (build/work_attempts) | Contents |
|---|---|
| base_typ, base_rest | full single-stage sparams at the single stage's load, nine cases, code voltages and the check of the composition |
| hybrid | hybrid four-port, nine cases |
| lib3, lib3b, lib3c | load-only sweeps of 60 loads (C1 4.6 to 5.2 µm, L1 145 to 225 pH, L2 95 to 125 pH), `--at path_scale=0.6,0.8`, nine cases |

The path was scaled in the load deck by `alter` on both Rpath after reading the corner's value, so a scale of 0.6 gives 1.60, 2.77 and 0.96 Ω (typical, slow, fast) and 0.8 gives 2.13, 3.69 and 1.28 Ω. No full single-stage run was made with a scaled path.

## Result

Neither scale meets the 4 dB variation row with the same load in both stages. The best such load over the sweep is L1 165 pH, C1 4.8 µm, L2 110 pH (range at least 184°, worst loss at most 17 dB):

| Case | Range 57 / 60.5 / 64 GHz | Worst loss (dB) | Variation 60 GHz (dB) | Input RL (dB) | Each stage L(0), L(63), own variation (dB) |
|---|---|---|---|---|---|
| typical | 216.4 / 207.1 / 200.8° | 14.39 | 2.59 | 21.9 | 5.61, 5.84, 2.35 |
| slow_cold | 216.4 / 209.3 / 206.1° | 15.24 | 3.41 | 23.9 | 6.42, 5.77, 2.77 |
| slow_hot | 208.2 / 200.7 / 197.0° | 16.02 | 4.06 | 23.9 | 7.13, 5.80, 2.75 |
| fast_cold | 218.8 / 207.7 / 199.0° | 14.23 | **4.45** | 19.1 | 4.56, 5.96, 3.05 |
| fast_hot | 213.2 / 201.9 / 192.9° | 14.32 | 3.14 | 19.2 | 5.26, 6.03, 2.37 |
| ss_bcs_cold | 215.6 / 204.6 / 195.7° | 14.29 | 2.96 | 19.2 | 5.34, 5.91, 2.39 |
| ss_bcs_hot | 209.0 / 197.8 / 188.9° | 14.55 | 1.86 | 19.4 | 6.01, 5.96, 1.80 |
| ff_wcs_cold | 221.7 / 215.0 / 212.4° | 14.70 | 3.09 | 23.9 | 5.58, 5.83, 2.83 |
| ff_lowv_hot | 213.2 / 201.8 / 192.8° | 14.33 | 3.14 | 19.2 | 5.26, 6.03, 2.37 |

This is the path at 0.6 of its counted value. No case shows a reversal. At 0.8 the same load gives 189.2° (ss_bcs_hot), 16.56 dB (slow_hot) and 4.44 dB (fast_cold), with 4.33 dB at slow_hot.

| Path scale | Best variation, same load in both stages | L(0) spread at 60 GHz (fast_cold to slow_hot) | Best variation, own load in each stage |
|---|---|---|---|
| 0.8 | 4.44 dB (fast_cold), 189.2° | 4.64 to 7.39 dB | 3.83 dB, 189.5° |
| 0.6 | 4.45 dB (fast_cold), 188.9° | 4.56 to 7.13 dB | 3.84 dB, 189.2° |

## Cause

The path sets only a small part of the spread of L(0). Going from 0.8 to 0.6 takes 0.92 Ω out at the slow corners and 0.32 Ω at the fast ones, and the spread narrows from 2.75 to 2.57 dB. The slow_hot figure falls from 4.33 to 4.06 dB, but fast_cold, where the path is already small, does not move. There the stage's own variation of 3.05 dB plus the 1.40 dB between L(63) and L(0) still makes 4.45 dB. The remaining spread is the channel resistance of the varactor in inversion, which the path cannot reach. Moving L(63) down towards the middle of L(0) trades fast_cold against slow_hot at about one for one, which leaves roughly 4.25 dB at 0.6.

With a different load in each stage (`cascade_load_stage_pair.md`) the scaled path gives 3.83 dB at 0.8 and 3.84 dB at 0.6 over this 60-load grid. The drawn path gives 3.91 dB over a grid as coarse as this one and 3.74 dB over the finer grid of that note, so the path is worth at most about 0.1 dB there, and the cascade does not need a change to the drawn cell. The counted path therefore stays as drawn, and `layout/fp_varactor.tcl` and `layout/fp_varactor_rf_path.py` are unchanged. The largest parts of the path are the Metal2 spine with its gate heads and the Via2 to Via4 stack (`varactor_cut_resistance.md`), and each of them costs range in RF wiring capacitance if enlarged.
