# Buffer offset and input device area

The untrimmed offset of fp_buffer comes mostly from threshold mismatch in the PMOS input pair and in the nMOS mirror load. Its spread moves the control voltage of every code alike, so it sets how far the phase of a code moves from part to part. The pair and the mirror now have four times their former gate area at the same W/L, which keeps their inversion level and halves their share of the offset.

| Device | Before | After | Gate area per device, before / after |
| --- | --- | --- | --- |
| XM1, XM2 (input pair) | w 10u l 0.5u ng 2 | w 20u l 1u ng 2 | 5 / 20 um² |
| XMN1, XMN2 (mirror, two units each) | 2 x w 2u l 1u | 2 x w 4u l 2u | 4 / 16 um² |
| RZ (nulling resistor) | rppd w 0.5u l 2u, 1.2 k | rppd w 0.5u l 8u, 4.2 k | |

The gate area of pair and mirror together rises from 18 to 72 um², dummies not counted. The pair grows in L rather than in W. On a copy of the old extraction resized to the new mirror, with RZ still at 1.2 k, a 40u/0.5u pair raised the loop crossover to 20.8 MHz and left 70.7 deg of phase margin at typical, against 14.9 MHz and 77.0 deg for 20u/1u. The longer channel also halves the share of the kit's length mismatch, which does not scale with area. The mirror keeps its W/L of 2 for each unit. A wider mirror would have a larger gm, which refers more of its own mismatch to the input and cancels most of the gain. At L = 2 um the mirror has a lower threshold, so node A sits about 40 mV lower at the slow corners, which adds headroom for the pair at INP = 0.1 V.

## Split of the control-voltage spread

The split is taken at code 37, the steepest code of the tap table, at 60.5 GHz. You repeat it with

    signoff sim signoff/fencephase.toml sparams --corner typical --samples 10 --out build/split_before

which runs the typical corner with the core extracted and 10 fixed-seed mismatch samples (`--out build/split_after` for the new design). Each sample's post.log gives `vctl_steep_v`, `vdac_steep_v` and `phase_steep_deg`. The string's share is the spread of G x vdac and the buffer's share is the spread of vctl - G x vdac, with the nominal gain G = 2.978. The buffer's share includes the mismatch of its rppd divider.

| Standard deviation over 10 samples | Before | After |
| --- | --- | --- |
| vctl at code 37 | 9.26 mV | 4.59 mV |
| G x vdac (string) | 0.38 mV | 0.38 mV |
| vctl - G x vdac (buffer) | 9.15 mV | 4.71 mV |
| phase at code 37 against code 0 | 3.81 deg | 1.73 deg |

The DAC draws its random numbers ahead of the buffer, so every sample's vdac is the same in both runs, and the buffer's share can be compared sample by sample. The nominal control voltage at code 37 moves from 0.6378 to 0.6438 V, because the systematic offset at the output changes from about -4 mV to about +2 mV. MN3 keeps the mirror's current density but not its channel length, so the balance between X and A has moved.

Ten samples give the spread to about 25%. A Monte Carlo of the buffer alone (the extracted fp_buffer of each split run, INP held at 0.2156 V, 200 seeds at typical) gives the following spread at OUT. For a group, mismatch was switched off (mm_ok=0) in every other device of the buffer.

| Mismatch in | Before | After |
| --- | --- | --- |
| every device | 9.0 mV | 5.0 mV |
| input pair only | 4.0 mV | 2.0 mV |
| nMOS mirror only | 7.3 mV | 4.1 mV |
| divider only | 2.4 mV | 2.6 mV |

The pair's share halves. The mirror's share falls to 0.57 of its former value, and the divider's share does not change, so with 200 seeds the buffer's share falls to 0.55 of its former value rather than to 0.5. To get a real half, the divider strips would also need more area.

## Loop, supply rejection, ripple and settling

With four times the area the pair adds capacitance at FB and TAIL, and the mirror pole at A falls by about four. With RZ left at 1.2 k the phase margin at typical fell from 82.6 to 77.0 deg on the resized copy of the old extraction. RZ is now 4.2 k, over twice the 1.8 k of 1/gm of MN3 at 41 uA. This moves the zero into the left half plane near 170 MHz and gives back the lost margin. The figures below are at typical with the core extracted (`signoff sim signoff/fencephase.toml BENCH --corner typical --samples 0`). The figures before are from the CI run of 3b894fa, whose extracted cells and benches are the same as those of the tree before this change.

| Bench | Figure | Limit | Before | After |
| --- | --- | --- | --- | --- |
| loop | pm_deg (worst of codes 0, 32, 63) | at least 55 | 82.9 | 83.9 |
| loop | ugf_mhz | | 15.3 | 15.0 |
| psrr | buffer_psrr_1mhz_db | at least 38 | 44.2 | 43.8 |
| psrr | psrr_1mhz_db, control node | | 48.1 | 47.6 |
| psrr | buffer_psrr_10mhz_db | | 32.0 | 31.7 |
| ripple | phase_1mhz_deg | at most 0.3 | 0.077 | 0.085 |
| ripple | phase_10mhz_deg | at most 0.3 | 0.037 | 0.040 |
| ripple | ripple_vctl_1mhz_uv | | 197 | 208 |
| step | settle_us | at most 2 | 0.655 | 0.665 |
| step | span_deg | at least 80 | 95.3 | 95.1 |

The supply rejection loses about 0.5 dB. On the resized copy the loss came with the larger pair (0.9 dB), while the larger mirror alone gained 0.5 dB. The ripple phase rises by more than the ripple itself, because the varactor slope at the mid-code operating point is 3% steeper (407 against 394 deg/V), the control voltage having moved with the systematic offset. Every row keeps a wide margin at typical. The buffer rejection was 41.7 dB at slow_hot before the change, so a loss of 1 dB there still leaves it above 38 dB.

## Layout

The cell is 54.4 x 25.9 um (it was 48.4 x 25.3 um). Both rows keep their order with dummies at the ends: dummy, MN1, MN2, MN2, MN1, dummy for the mirror and dummy, M1, M2, M2, M1, dummy for the pair. Each pair unit is one 10u/1u finger and each mirror unit one 4u/2u finger. The wider mirror row pushes MN3, RZ, CC, the OUT trunk and the divider 6 um to the right. The pMOS mirror row moves 0.6 um up, which keeps its VDD well 1.9 um from the pair's TAIL well (NW.b1 asks 1.8 um between wells of different nets). `signoff run signoff/fp_buffer.toml` ends in SIGNOFF PASS, and the own rows read 60.5 to 61.5 dB of rejection and a gain of 2.973 to 2.981 at its three corners.

The first drawing failed DRC on M1.e at (10.625, 6.955). With the pair row 3.0 um above the mirror row, the FB bus ran 0.21 um from the mirror's gate bar over a long parallel run, and the rule asks 0.22 um there when a line is wider than 0.15 um. The pair row now sits 3.1 um above the mirror row.

## Planted faults

The three buffer faults were regenerated on the new drawing and apply cleanly.

| Patch | Caught by | Figure |
| --- | --- | --- |
| `tests/faults/miller_on_mirror.patch` | row buffer_pm | -73.6 deg at typical, LVS still matches |
| `tests/faults/divider_three_over_two.patch` | own row buffer_gain of fp_buffer | 2.479 to 2.485 at its three corners |
| `tests/faults/miller_plate_open.patch` | LVS of fp_buffer | bottom plate and RZ end left on separate nets, DRC clean |

In the miller_on_mirror fault the stack from node A to Metal5 now stands on the mirror's gate bar at (4.0, 6.7).

## Model parameters

The model bench fits the new buffer at typical with a gain of 2.977 and an offset of +2.33 mV (it was -4.08 mV). The committed files model/typical*.params still hold the old fit, so the row model_params_committed reads 3.72 deg against its limit of 0.1 deg until `make model_params` rewrites them.
