# Cascade load with deeper inversion at code 0

At code 0 the DAC puts the varactor in strong inversion, and the loss there, L(0), follows the channel resistance from 4.43 dB at fast_cold to 7.12 dB at slow_hot (60 GHz, the single stage's load). With the same load in both stages of fencephase2 the cascade's loss variation is one stage's variation plus |L(63) − L(0)|, so the spread of L(0) sets its floor. A lower DAC low reference (VREFL, a bench source) drives code 0 deeper into inversion, where the channel resistance is lower and should vary less in ohms. This attempt lowers VREFL from 0.10 V to 0.08, 0.06, 0.04 and 0.02 V and re-sizes the load so that L(63) sits midway between the extremes of L(0).

## What was run

All figures are from trial runs on the extracted core, not from the signed-off benches. Each stage was formed in scikit-rf from the hybrid's four-port (the hybrid bench at the case) and the reflection of fp_load swept over the control voltage from 0.04 to 0.93 V, at the control voltage of each of the 64 codes. The code voltages at 0.10 V come from single-stage sparams runs of the full circuit, and at a lower VREFL they follow the DAC and the buffer as a straight line through codes 0 and 63 of that run. At the single stage's load this composition matches the full single-stage sparams run within 0.015° and 0.001 dB at all nine cases. The two stages were cascaded in scikit-rf in the sequential map with the interstage pi (0.1 Ω and 25 pH, 4 fF at each end).

| Run (build/work_attempts) | Contents |
|---|---|
| base_typ, base_rest | full single-stage sparams at the single stage's load, VREFL 0.10 V, nine cases |
| hybrid | hybrid four-port, nine cases |
| load_base | load-only sweep of the single stage's load, nine cases |
| lib1, lib2 | load-only sweeps of 120 loads (C1 4.4 to 5.2 µm, L1 145 to 220 pH, L2 90 to 135 pH) and 84 loads around them, nine cases |
| full_single_vrefl004 | full single-stage sparams at the single stage's load, VREFL 0.04 V, nine cases |

VGB was left at 1.00 V. Raising it deepens code 0 as a lower VREFL does, but it also moves code 63 out of depletion, which costs range at the other end, and the single stage's gate-bias rows are written at 1.00 V.

## Result

A lower VREFL gains range but not variation. The best load with the same sizes in both stages and a range of at least 184°:

| VREFL | Load (L1, C1, L2) | Worst range at 64 GHz | Worst loss | Worst variation at 60 GHz | L(0) over the cases | L(63) |
|---|---|---|---|---|---|---|
| 0.10 V | 145 pH, 4.4 µm, 105 pH | 184.6° (ss_bcs_hot) | 16.58 dB | 4.72 dB (fast_cold) | 4.58 to 7.10 dB | 6.18 dB |
| 0.06 V | 145 pH, 4.8 µm, 105 pH | 200.2° (ss_bcs_hot) | 16.86 dB | 5.05 dB (slow_hot) | 4.56 to 7.24 dB | 5.72 dB |
| 0.04 V | 160 pH, 5.0 µm, 120 pH | 191.0° (ss_bcs_hot) | 16.49 dB | 4.82 dB (slow_hot) | 4.23 to 6.88 dB | 5.52 dB |
| 0.02 V | 160 pH, 5.0 µm, 120 pH | 192.6° (ff_lowv_hot) | 16.25 dB | 4.77 dB (fast_cold) | 4.11 to 6.65 dB | 5.52 dB |

The load at 0.04 V has L(63) centred between the extremes of L(0), and it gives at the nine cases:

| Case | Range 57 / 60.5 / 64 GHz | Worst loss (dB) | Variation 60 GHz (dB) | Input RL (dB) | Each stage L(0), L(63), own variation (dB) |
|---|---|---|---|---|---|
| typical | 209.8 / 203.4 / 200.7° | 13.90 | 2.94 | 21.7 | 5.23, 5.44, 2.72 |
| slow_cold | 212.0 / 208.3 / 209.6° | 15.66 | 4.05 | 24.0 | 6.07, 5.42, 3.40 |
| slow_hot | 205.9 / 201.4 / 201.6° | 16.49 | **4.82** | 24.1 | 6.88, 5.44, 3.38 |
| fast_cold | 210.0 / 201.5 / 195.9° | 13.63 | 4.54 | 18.7 | 4.23, 5.56, 3.21 |
| fast_hot | 206.1 / 197.3 / 191.3° | 13.71 | 3.31 | 18.9 | 4.89, 5.62, 2.58 |
| ss_bcs_cold | 210.5 / 201.9 / 196.3° | 13.69 | 3.96 | 18.8 | 4.56, 5.51, 3.00 |
| ss_bcs_hot | 206.1 / 197.1 / 191.0° | 13.75 | 2.57 | 19.0 | 5.28, 5.55, 2.30 |
| ff_wcs_cold | 213.3 / 209.9 / 211.6° | 15.23 | 3.47 | 24.1 | 5.72, 5.48, 3.24 |
| ff_lowv_hot | 206.1 / 197.2 / 191.2° | 13.71 | 3.31 | 18.9 | 4.89, 5.62, 2.58 |

No case shows a reversal. With a different load in each stage the best pair at 0.06 V gives 3.90 dB at 182.5° and at 0.04 V 3.86 dB at 186.3°, short of the 3.74 dB that the same pair search reaches at 0.10 V (`cascade_load_stage_pair.md`).

The single stage keeps its sparams rows at the lower references. With its own load (L1 165 pH, C1 4.75 µm, L2 120 pH) the composition gives at least 90.7° (fast_hot), at most 8.60 dB of loss and 3.14 dB of variation, and at least 18.8 dB of return loss at 0.06 V. The full single-stage run at 0.04 V (full_single_vrefl004) gives at least 91.4° (fast_hot), at most 8.60 dB (slow_hot) and 3.29 dB (fast_cold), at least 18.8 dB of return loss and no reversal at the nine cases. There the buffer brings the control node down to 0.118 to 0.123 V at code 0, within 3 mV of the straight line that the composition assumes, and the composition matches the run within 0.1° and 0.01 dB. The ripple, settling and model rows were not run at a lower VREFL.

## Cause

Deeper inversion lowers L(0) at every case by about the same amount, 0.5 to 1.0 dB at 0.04 V, so the spread of L(0) narrows only from 2.67 to 2.27 dB with the single stage's load. At the fast corners, where L(0) is already the lowest loss of the stage, the lower L(0) adds directly to the stage's own variation, which grows from 2.72 to 3.28 dB at fast_cold with the same load. Centring L(63) then leaves half the spread on top of a stage variation of about 3.4 dB, so the cascade stays near 4.8 dB. The range gained at code 0 (about 5° a stage at 0.04 V) lets a smaller load reach 184°, but along the best loads the variation for a given range is no lower than at 0.10 V. VREFL therefore stays at 0.10 V.
