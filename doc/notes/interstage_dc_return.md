# Interstage net without a DC path

The net from stage A's RFOUT to stage B's RFIN had no DC path. RFOUT is reached from the hybrid's CPL port through a coil, RFIN reaches THRU through a coil, and THRU and CPL end only on the series cap_rfcmim (Cdc) of each load and on the hybrid's cap_cmim. Between the stages there was nothing but the pi section of the wire, so the net floated. Sparse 1.3 passed it silently, KLU stopped on it as a singular matrix, and `ripple2.sp` and `step2_tran.sp` hid it with `.option rshunt=1e12`.

## Fix

The wire and a DC return now form the subcircuit `fp_interstage A B VSS` in `spice/fencephase2.spice`, which fencephase2 places once. The return is an rhigh of w = 0.5 um and l = 3 um (10.0 kohm at typical, the size of the filter's output resistors) from A to VSS. rhigh was chosen over rppd because it gives the kohms in fewer squares, so its capacitance to the body is 0.19 fF at 60.5 GHz against 0.94 fF for 10 kohm of rppd, and both are small against the wire's 4 fF at each end.

A shunt R on a 50 ohm line costs 20 log10(1 + 25/R) dB, and the rows allow 0.05 dB for it. An `sp` of fp_interstage against the bare pi section, with the kit's res_typ at 27 C, res_bcs at 85 C and res_wcs at -20 C, gives 0.022, 0.033 and 0.016 dB of added loss over 57 to 64 GHz. The fast_hot case is the worst, because rhigh has its lowest sheet resistance there and falls by 2300 ppm/K with temperature.

## Cascade bench

With a kit resistor in it, the interstage net can no longer be computed from its `.param` line, so the cascade bench simulates fp_interstage as a two-port and chains stage A, that two-port and stage B. A third deck (`benches/cascade_interstage.sp`) does this in 0.34 s. Ports 5 and 6 added to the stage deck gave the same data to the last digit, and that deck took 68.4 s against 69.8 s for the four-port deck, which is within the spread of runs on the shared machine (both run by hand behind the header of the typical run below). The third deck was kept, because it leaves the stage deck unchanged. The step2 bench needs the two-port at 60.5 GHz only, so `step2_curve.sp` carries it as ports 5 and 6.

The figures below come from `signoff sim signoff/fencephase.toml BENCH --corner typical --samples 0`, with the varactor, DAC, buffer and filter extracted and the hybrid schematic. The "before" column is the tree of ce33b13. The other columns are that tree with fp_interstage, and the "with rshunt" column keeps `rshunt=1e12` in the deck.

| Figure | Before | With fp_interstage, with rshunt | With fp_interstage, without rshunt |
|---|---|---|---|
| cascade range_57 / 60p5 / 64 (deg) | 217.756 / 208.298 / 201.323 | | 217.755 / 208.308 / 201.337 |
| cascade reversals | 0 | | 0 |
| cascade il_max_db | 14.384 | | 14.407 |
| cascade il_spread_60_db | 3.0952 | | 3.0943 |
| cascade rl_min_db | 21.349 | | 21.368 |
| cascade connected phase / loss error | 1.9e-6 deg / 3.8e-8 dB | | 8.6e-7 deg / 3.8e-8 dB |
| ripple2 phase_1mhz_deg | 0.09206 | 0.092074 | 0.092073 |
| ripple2 phase_10mhz_deg | 0.044195 | 0.044167 | 0.044166 |
| ripple2 cpu_s | 188.1 | 160.8 | 121.0 |
| step2 settle_us | 0.99674 | 0.99674 | 0.99674 |
| step2 span_deg | 208.298 | 208.307 | 208.307 |
| step2 hold127_deg | 4.0205e-5 | 4.0205e-5 | 4.0200e-5 |
| step2 cpu_tran_s | 184.6 | 187.2 | 186.6 |

The cascade bench has no rshunt, so its column is the same for both. The interstage two-port alone loses 0.032 dB at most (`interstage_il_max_db`), of which 0.010 dB is the wire. The CPU times were taken while other simulations shared the machine and differ between runs by more than rshunt does.

## rshunt in the transient decks

Both decks converge on KLU without rshunt, so it was removed from both. In each ripple2 transient, KLU reports `singular matrix: check node xdut.xstageb.xdac.n3[6]` once at the start of the operating point, and gmin stepping then completes. That node lies in the DAC's nMOS switch tree and reaches the taps through whichever of the D2 and D2B switches is on, so it is connected at the operating point and the warning points to the starting guess, where every switch is off. The figures agree with the run that keeps rshunt within 2e-6 deg. The step2 transient gives no such warning.
