# fencephase datasheet (first cut)

fencephase shifts the phase of a 57 to 64 GHz receive signal continuously over about 90 degrees from a 6-bit code. The signal enters a lumped quadrature hybrid, reflects from two identical varactor loads and leaves at the isolated port. The code sets a DAC voltage, which a ground-referenced two-stage buffer amplifies by 3 and an rhigh/cap_cmim filter smooths before it reaches the source and drain of both varactors. Every analog block runs from the 1.2 V rail that the digital logic shares.

All figures here come from the schematic. No block is drawn or extracted yet.

## Design choices

- **Hybrid.** The hybrid is a lumped coupled-coil quadrature hybrid: two coupled coils of 180 pH, 12 fF of cap_cmim from each coil end to ground and 33 fF across the pair. A branch-line hybrid of lumped parts moves in frequency with the cap_cmim corner, while the coupled-coil form keeps its match above 21 dB over the band at both capacitor corners. The coupling factor k = 0.75 is a model assumption for stacked thick-metal coils. The isolation limit of 27 dB holds for k of 0.72 or more, and at k = 0.70 it falls to 25.3 dB at the slow capacitor corner. Every coil is a lumped model with Q = 15 at 60.5 GHz (L in series with R = 2 pi 60.5 GHz L / 15) and is not drawn.
- **Varactor.** Each load holds 20 sg13_lv nMOS units (w = 1 um, l = 0.13 um, one finger) with source and drain on the control node and the gate on the RF node. The gate is held at VGB through a 59 kohm rhigh. The units are simulated with rfmode=1, because the default model has no gate or bulk resistance and would read lossless. One-finger units of 1 um gave the highest Q of the geometries swept. Over the control window the cell spans 52 to 30 fF with a Q of 5 to 10 at 60.5 GHz.
- **Loads.** Each load is a 1 pF cap_cmim DC block, L2 = 20 pH, C1 = 24.6 fF to ground and L1 = 200 pH to the varactor gate. The DC block lets the gate sit at VGB while the hybrid stays at ground. L1, C1 and L2 were chosen by sweeping the load over the simulated varactor admittance for the widest phase range within about 7 dB of reflection loss. The varactor's loss, not its capacitance ratio, sets the trade between range and loss.

## Ports and conditions

| Port | Level | Notes |
|---|---|---|
| RFIN, RFOUT | 50 ohm | DC at ground through the hybrid |
| VDD, VSS | 1.08 to 1.32 V | shared with the logic |
| CODE[5:0] | VDD logic | from fencephase_ctrl |
| VREFH, VREFL | 0.30 V, 0.10 V | DAC references, through 100 ohm in the testbenches |
| VGB | 1.00 V plus or minus 20 mV | varactor gate bias, the same at every corner; draws leakage only (0.24 nA at fast_hot) |
| IBIAS | 10 uA | drawn out of the pin, so every PMOS bias tracks VDD |

The controller (fencephase_ctrl) has a shadow and an active code register. CODE_IN is taken into the shadow register at a rising CLK edge while LOAD is high, and the shadow is copied to CODE at a rising edge while UPDATE is high. RST_N clears both registers asynchronously to code 0.

## Results over corners

From one `bash .ci/run` in a clean clone, which runs `signoff run signoff/fencephase.toml` (schematic, every corner of the specification).

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Range at 57 GHz (deg) | at least 80 | 87.1 | 87.0 | 85.8 | 86.4 | 85.5 |
| Range at 60.5 GHz (deg) | at least 80 | 91.8 | 94.0 | 93.2 | 89.0 | 88.7 |
| Range at 64 GHz (deg) | at least 80 | 91.9 | 95.9 | 95.8 | 87.3 | 87.7 |
| Steps against the phase direction | 0 | 0 | 0 | 0 | 0 | 0 |
| Insertion loss, worst (dB) | at most 9 | 8.86 | **9.91** | **9.21** | 8.67 | 8.14 |
| Loss variation at 60 GHz (dB) | at most 4 | 3.61 | **4.65** | 3.98 | 3.39 | 2.93 |
| Input return loss (dB) | at least 10 | 20.4 | 20.4 | 20.3 | 19.1 | 19.0 |
| Ripple phase at 1 MHz (deg) | at most 0.3 | 0.0093 | 0.0015 | 0.0064 | 0.019 | 0.058 |
| Ripple phase at 10 MHz (deg, stretch) | at most 0.3 | 0.0044 | 0.0003 | 0.0020 | 0.016 | 0.050 |
| Full-scale settling to 1 deg (us) | at most 2 | 0.68 | 1.19 | 0.91 | 0.45 | 0.37 |
| Span, codes 0 and 63, controller acting (deg) | at least 80 | 91.7 | 93.8 | 93.1 | 88.8 | 88.5 |
| Range with VGB at 0.98 V (deg, worst frequency) | at least 80 | 85.6 | 83.9 | 83.5 | 85.7 | 84.8 |
| Range with VGB at 1.02 V (deg, worst frequency) | at least 80 | 88.3 | 89.3 | 87.7 | 87.1 | 86.1 |
| Codes 1 to 32 through the controller, off by over half an LSB | 0 | 0 | 0 | 0 | 0 | 0 |
| Buffer phase margin (deg) | at least 55 | 83.3 | 84.0 | 83.9 | 82.8 | 82.9 |
| Power (mW) | at most 0.4 | 0.104 | | | | |
| Input P1dB at 60 GHz (dBm, stretch) | at least 4 | 5.3 | **-1.9** | **1.9** | 5.3 | 5.0 |

The return loss with ten fixed mismatch seeds at typical is 20.3 dB at worst. Bold figures miss their limit and stand in `signoff/pending`. The insertion loss rises at the slow corners because the varactor's series loss rises there. The VGB rows come from the `vgb` bench, which repeats the steering sweep at both limits of the VGB tolerance. None of its sweeps shows a reversal.

The step bench drives the DAC through the controller's gate netlist, simulated as kit standard cells on the shared rail. Codes 1, 2, 4, 8, 16 and 32 loaded through it settle within 4 uV of their DC control voltage at typical.

Input P1dB at typical is set by code 63, and codes 0 and 32 show under 1 dB of compression up to 8 dBm, the top of the sweep. At slow_cold code 32 compresses first. The sweep has no point between -10 and 2 dBm, so the -1.9 dBm there is a coarse interpolation. The peak gate swing at 4 dBm is 0.64, 0.72 and 0.77 V at codes 0, 32 and 63 at typical, a large part of the C-V transition, which is why the stretch row is missed at the slow corners (`p1db` bench).

## Block figures at typical

These come from the block benches on the schematic, each run with `signoff sim signoff/fencephase.toml BENCH --corner typical`.

| Block | Figure | Value | Bench |
|---|---|---|---|
| fp_hybrid | return loss, worst port, 57 to 64 GHz | 23.0 dB | hybrid |
| fp_hybrid | isolation, 57 to 64 GHz | 33.9 dB | hybrid |
| fp_hybrid | pass loss | 0.45 dB | hybrid |
| fp_hybrid | quadrature error | 3.2 deg | hybrid |
| fp_varactor | C at 0.3 / 0.6 / 0.9 V | 51.9 / 31.2 / 30.1 fF | varactor |
| fp_varactor | Q at 0.3 / 0.6 / 0.9 V, rfmode=1 | 5.0 / 9.4 / 10.4 | varactor |
| fp_varactor | Q at 0.3 / 0.6 / 0.9 V, rfmode=0 | 13.8 / 19.1 / 19.7 | varactor |
| fp_dac | output span | 0.1007 to 0.2962 V, monotonic | dac |
| fp_dac | string power | 8.2 uW | dac |
| fp_buffer with fp_filter | rejection of VDD at 1 / 10 MHz, control node | 51.5 / 57.9 dB | psrr |
| fp_buffer | rejection of VDD at 1 / 10 MHz, buffer output | 48.3 / 37.0 dB | psrr |

Over the five corners the hybrid's isolation stays at 29.0 dB or more and its return loss at 21.7 dB or more (`hybrid` bench at each corner). The buffer has no start-up circuit because every bias comes from the IBIAS current.

The loop bench takes the buffer's loop gain from the error voltage of the closed loop (T = v(fb) / (v(inp) - v(fb))), because the divider tap has no port for a probe. A check with a large L/C break on a modified copy agreed within 0.6 degree at code 32.

## Layout and extraction (not built yet)

The drawn core will be both varactors, the buffer and the filter. Two rules hold for it:

- The sparams and ripple benches must instantiate the extracted varactors, buffer and filter inside the schematic top level at every corner. Until they do, the steering and ripple rows are met on the schematic only.
- The extracted varactors must simulate with rfmode=1, and the sparams bench must fail when either instance lacks it. A layout extracted as plain sg13_lv_nmos carries no rfmode and would read lossless. The extracted and schematic varactor Q are compared at 60 GHz.

## Known limits of this cut

- The C-V transition sits near code 20 (0.49 V) rather than at mid code, so codes 35 to 63 cover only about 8 degrees. The ripple row is judged at mid code, where the slope is 70 deg/V at typical. At the steepest code the slope is 610 deg/V, which with the simulated control-node ripple gives about 0.08 degree, still within the 0.3 degree limit.
- Insertion loss misses its limit at the slow corners, and the stretch P1dB row misses at the slow corners.
- The model's parameters are placeholders, so its agreement row is open.
- No block is drawn. Every row is met on the schematic only.

The plots `doc/plots/phase_loss.png` and `doc/plots/step.png` are drawn by `doc/plots/make_plots.py` from the run folders of the typical sparams and step benches.
