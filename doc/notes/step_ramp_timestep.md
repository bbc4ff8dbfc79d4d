# Step bench stopped in the supply ramp at slow_cold

With every block on its schematic, the step bench stopped at slow_cold with "Timestep too small; time = 4.83677e-07 ... trouble with node vrefh", 0.48 us into the supply ramp, where VDD is near 0.5 V and the DAC switches and the controller's cells are half on. The same deck ran at every corner with the drawn core. Neither `gmin=1e-13` nor `itl4=100` helped, and `rshunt=1e12` cured slow_cold but stopped the other four corners at their first timestep.

The deck now sets `abstol=1e-11 vntol=1e-5` (ten times the defaults). It then runs at all five corners on the schematic and on the drawn core, and the drawn-core figures agree with those of the default tolerances within 0.2 ns of settling and 0.001 degree of span. A volt tolerance of 10 uV is far below the 2 mV that one degree of phase takes at the steepest slope, and below the half-LSB code check.

When the load's capacitors became cap_rfcmim, the same failure came back at the ss/bcs crossing at -20 C, at 4.83496e-07 s on VREFH, while the five corners still ran. Of the remedies tried at that crossing, on a working copy of the deck that runs the transient alone from the same state, a 5 ns step limit (`tran 10n 23u 0 5n`), `abstol=1e-10` and `chgtol=1e-15` each carried it through, while `vntol=1e-4`, `gmin=1e-11` and tolerances ten times tighter did not. The deck takes the 5 ns limit, because it tightens the integration rather than loosening a tolerance. On that copy it ran at all five corners and four crossings, and it adds about a quarter to the transient's run time. The whole bench then ran at the five corners in the `signoff run` of commit 7d76327 and at the four crossings in `make crossings`. Its settling moved by at most 7 ns from the `signoff run` of 35651fe, which used a 10 ns limit.

