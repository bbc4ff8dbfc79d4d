# DAC taps rounded to whole units

The tap table places fp_dac's 64 taps on the boundaries of equal rppd units, so that the phase step between adjacent codes stays under 3 deg for fencephase and under 4 deg over fencephase2's 127 states at every corner. `benches/dac_taps.py` takes the phase at 60.5 GHz against the fraction of the string from the sparams and cascade runs at the five corners (fencephase, and each half of fencephase2's states with the other stage held), interpolates each of the 15 curves, and places the taps as far apart as every curve allows, relative to each row's limit. Then it evens out the steps.

## What failed

A first estimate sized the string from the smallest tap gap that continuous taps would need, about 5 mV at the control node, which gave 120 to 200 units. Rounding each tap to a whole unit was left out. In the steep part of the C-V transition one unit of a 192-unit string is about 3 mV at the control node, 1.7 deg at fast_cold, so the rounded steps come out in coarse multiples. The generator, run on the CI run at 3b894fa (extracted core, uniform 64-unit string), gave these largest steps for the best table at each unit count:

| Units | fencephase (deg) | fencephase2 (deg) |
|---|---|---|
| 192 | 3.29 | 4.38 |
| 256 | 3.24 | 4.32 |
| 320 | 3.00 | 4.01 |
| 448 | 2.93 | 3.79 |
| 576 | 2.89 | 3.75 |
| continuous taps | 2.80 | 3.54 |

Both rows need about 450 units or more.

## Unit size

More units of the old 456 ohm size raise the string's impedance at its taps, and the tree's gate rails couple the logic rail's ripple into the taps through that impedance. `psrr` at typical with the schematic DAC (rest of the core schematic, `signoff sim signoff/fencephase.toml psrr --schematic`) gave these buffer rejections at 1 MHz against the row's 38 dB:

| String | Buffer rejection (dB) |
|---|---|
| 64 x 456 ohm, 29 kohm (before) | 45.9 |
| 320 x 199 ohm (w 1 um, l 0.5 um), 64 kohm | 40.3 |
| 448 x 199 ohm (w 1 um, l 0.5 um), 89 kohm | 38.1 |
| 448 x 100 ohm (w 2 um, l 0.5 um), 45 kohm | 42.5 |

The string is therefore 448 units of w 3 um and l 0.5 um (about 66 ohm, 29.8 kohm in all), which keeps the string current and the tap impedance of the uniform string.

## Attempt 1

The table above (448 units) was simulated with the schematic DAC and the rest of the core extracted, which gives the drawn DAC's DC voltages because the extraction adds capacitance only (`signoff sim signoff/fencephase.toml sparams` and `cascade` at the five corners, with the fp_dac cell's layout left out of a scratch copy of the configuration). Each figure is within 0.01 deg of the interpolation, and the range stayed at 95.3 deg at 60.5 GHz at typical.

| Corner | fencephase (deg) | fencephase2 (deg) |
|---|---|---|
| typical | 2.91 | 3.61 |
| slow_cold | 2.93 | 3.78 |
| slow_hot | 2.83 | 3.65 |
| fast_cold | 2.90 | 3.67 |
| fast_hot | 2.90 | 3.79 |

## Attempt 2

The buffer's larger input pair and mirror (`doc/notes/buffer_offset_area.md`) moved its systematic output offset from about -4 to +2 mV, so every code's control voltage rose by about 6 mV, some 4.5 units of the string. On the first table the same runs then gave:

| Corner | fencephase (deg) | fencephase2 (deg) |
|---|---|---|
| typical | 2.96 | 3.72 |
| slow_cold | **3.14** | **4.04** |
| slow_hot | 2.96 | 3.81 |
| fast_cold | **3.03** | 3.47 |
| fast_hot | 2.74 | 3.49 |

Bold figures miss their row. The table was made again from those runs, whose 64 points a curve already sit densest on the transition.

## Attempt 3

The second table, simulated in the same way, gave the figures below. The CI run at dfd7f5e, with the DAC drawn and extracted, gave the same to the digits shown.

| Corner | fencephase (deg) | fencephase2 (deg) |
|---|---|---|
| typical | 2.91 | 3.60 |
| slow_cold | 2.92 | 3.77 |
| slow_hot | 2.84 | 3.66 |
| fast_cold | 2.92 | 3.74 |
| fast_hot | 2.93 | 3.86 |

The range at 60.5 GHz is 91.6 to 95.9 deg for fencephase and 201.0 to 212.3 deg for fencephase2, as on the uniform string. The table must be made again whenever the control voltage of a code moves by more than about a unit (1.3 mV at the control node), for example after a change of the buffer's offset or gain.
