# Loss rows with the RF path at the corner's values

Counting the whole RF path of the drawn varactor, and using the kit's high-end values at the slow corners, raised its series resistance from 1.82 ohm at every corner to 2.66 ohm typical, 4.61 ohm slow and 1.59 ohm fast (`varactor_cut_resistance.md`). The load's capacitors moved from cap_cmim to cap_rfcmim at the same time, which added about 0.5 dB of worst loss at typical and slow_hot with the landed sizes. With the landed load (L1 190 pH, C1 4.9 um, L2 110 pH), the five corners of `signoff sim signoff/fencephase.toml sparams` on the extracted core missed loss_max at both slow corners:

| Corner | Range 57 / 60.5 / 64 GHz (deg) | Worst loss (dB) | Spread at 60 GHz (dB) |
|---|---|---|---|
| typical | 113.6 / 108.7 / 105.6 | 8.88 | 2.73 |
| slow_cold | 116.2 / 113.1 / 112.4 | **9.72** | 2.86 |
| slow_hot | 112.7 / 109.4 / 108.6 | **9.74** | 2.84 |
| fast_cold | 112.6 / 106.3 / 101.3 | 8.40 | 3.33 |
| fast_hot | 110.2 / 103.8 / 98.8 | 8.43 | 2.71 |

At slow_hot each ohm in the path costs 0.31 dB (8.86 dB at 1.82 ohm, 9.68 dB at 4.4 ohm, same bench). The path itself cannot come down much without adding RF wiring, which costs more range than the loss it saves. The range, though, was 18 deg above its limit at the worst corner.

## Attempt 1: re-balance the load

L1, C1 and L2 were swept on the sparams bench itself, at slow_hot for loss and fast_hot for range, with the path at each corner's values. The sweep took L2 from 117 to 134 pH, L1 from 150 to 200 pH and C1 from 4.6 to 5.2 um, 63 loads in all, and set them through `signoff sim --at` on a working copy of fp_load that takes them as parameters. Along the best loads, the slow-corner loss falls by about 0.09 dB for each degree of worst-case range given up. A shorter L1 gained on both down to 160 to 170 pH, and below that the range at 64 GHz fell at slow_hot. Four loads near the knee were then run at the five corners and the four crossings. All four met every sparams row at all nine cases.

The load chosen has C1 = 4.75 um, L1 = 165 pH and L2 = 120 pH. It keeps 0.40 dB of loss margin and the most range of the four, because steering is the first row of the specification. The sweep gave C1 a feed as wide as its side. The feed was then narrowed to 3.55 um, the widest that the plate allows, which moved the figures by at most 0.02 dB and 0.2 deg. The nine cases of the final load, on the extracted core, come from the `signoff run` of commit 7d76327 for the five corners and from `make crossings` on the same tree for the four crossings:

| Case | RF path (ohm) | Range 57 / 60.5 / 64 GHz (deg) | Worst loss (dB) | Spread (dB) | Return loss (dB) |
|---|---|---|---|---|---|
| typical | 2.66 | 100.6 / 95.3 / 91.7 | 7.99 | 2.05 | 21.7 |
| slow_cold | 4.61 | 100.4 / 96.1 / 93.9 | 8.58 | 2.48 | 24.0 |
| slow_hot | 4.61 | 96.6 / 91.9 / 89.4 | 8.60 | 2.45 | 24.0 |
| fast_cold | 1.59 | 102.1 / 95.9 / 91.2 | 7.67 | 2.72 | 18.8 |
| fast_hot | 1.59 | 99.5 / 93.1 / 88.3 | 7.70 | 2.10 | 18.9 |
| ss_bcs_cold | 1.59 | 100.7 / 94.4 / 89.6 | 7.80 | 2.11 | 18.8 |
| ss_bcs_hot | 1.59 | 97.6 / 91.2 / 86.3 | 7.82 | 1.53 | 18.8 |
| ff_wcs_cold | 4.61 | 102.9 / 98.9 / 97.2 | 8.46 | 2.45 | 23.7 |
| ff_lowv_hot | 1.59 | 99.4 / 93.1 / 88.3 | 7.70 | 2.10 | 18.9 |

No case shows a reversal. The first attempt met both loss rows, so no second or third attempt was needed. The crossings take `rc_corner` from their passives, so ff_wcs_cold carries the high-end path and ss_bcs the low-end one.

Cdc faces the hybrid with its top plate. Turned round, with the substrate network of its bottom plate on the hybrid side, it read 0.02 to 0.05 dB more loss and 0.1 to 0.5 deg less range at typical, slow_hot and fast_hot.
