# Steady state in the p1db transients

Each p1db transient lasts 0.6 ns, while the varactor gate reaches VGB through about 76 ns of rhigh and the control node reaches the buffer through the filter's 0.2 us. The gate island and the control node therefore keep the charge of the operating point, and the nonlinear varactor moves their window means away from it. In the steady state no mean current flows in either resistor, so both means return to their small-signal values. The figure is a frozen-charge figure.

## Estimate in the bench

The post script interpolates the window means of the gate (`xdut.xloada.gate`) and the control node (`xdut.vctla`) to the 1 dB point, less their means in the -10 dBm reference. The deck reruns the bracket end nearer 1 dB with VGB raised by 20 mV, which gives the gain slope against the gate-to-control voltage at full drive. The gain error is that slope times the difference of the two offsets, and the shift of P1dB is the gain error over the compression slope of the bracket.

| Figure | typical, code 63 | slow_cold, code 32 |
|---|---|---|
| `steady_gate_offset_mv` | -4.80 | -5.28 |
| `steady_control_offset_mv` | +5.79 | +6.54 |
| `steady_gain_slope_db_per_v` | -4.66 | -4.93 |
| `steady_gain_error_db` | +0.049 | +0.058 |
| `steady_p1db_shift_db` | -0.32 | -0.62 |

The steady state compresses earlier. The shift is largest where the compression curve is flat, as at slow_cold code 32, where the gain drops only 0.09 dB per dB of drive near 1 dB.

The slope must be taken at full drive. The first version of the bench took it from a -10 dBm transient with VGB 50 mV up, which gave +0.41 dB/V at typical code 63, the opposite sign, and an estimated shift of +0.03 dB.

## Check by preset charge

The steady state can be reached within one transient by presetting the charge. VGB, VREFH and VREFL are given as PWL sources that start at their nominal value plus a shift and return to it at 1 ps, so the operating point holds the preset charge and the window runs at nominal bias. The shifts are solved with a Newton step on the two window means against a 2 x 2 Jacobian, which is taken from one run with each shift alone. The control node moves 2.9 times the reference shift, which is the buffer's gain, and the two columns hardly couple. Two Newton steps leave both means within 0.12 mV of the reference's. Solving the gate and control shifts one at a time with the sample mean of ngspice's uneven time points did not converge at 4 dBm, because that mean scatters by several millivolts, so the check uses time-weighted means (`integ`).

At typical code 63 the preset compression is 1.010 dB at 3.696 dBm and 1.073 dB at 4 dBm, against 0.968 and 1.015 dB with frozen charge. Extrapolated, the steady-state P1dB is 3.65 dBm against 3.90 dBm, a shift of -0.26 dB, which the bench's estimate of -0.32 dB matches within the jitter of the compression. The check costs four to five transients a bracket end, so it is not part of the bench.
