# Committed typical parameter files: stale ripple terms

`model/typical.params`, `model/typical_stage_a.params` and `model/typical_stage_b.params` were written by `make model_params` at 3914c51. At 2b58445 the DAC tree's node wires were shielded from its gate rails, which lowered the VDD coupling into the DAC, and the files were not fitted again. Their ripple terms stayed at 5.881e-3 (1 MHz) and 2.698e-3 (10 MHz), while the control path at typical gives 4.745e-3 and 2.126e-3. The model sweep `tb/fencephase_model_sweep_tb.sv` in Icarus on the stale `typical.params` read 0.127 deg of phase deviation at 60 GHz, code 32, for 50 mV at 1 MHz, where the `ripple` bench reads 0.098 deg (CI run at dfd7f5e), so a chip-level bench on the default files saw a quarter more ripple phase than the circuit makes.

Cause: the row `model_params_committed` compares only the static phase of the committed files with the fit. The ripple terms leave the static phase alone, so they went stale without a failure.

Fix: the model bench prints `committed_ripple_error`, the largest relative difference of the two ripple terms between each committed file and the run's fit, and the row `model_params_committed_ripple` holds it to 2% at typical. On the stale files it read 0.269, in the model bench run of `make model_params` at 4639605. The files were then copied from that run's fit. The interstage file did not change, and the static terms moved only in their last digits. On the refitted file the same sweep reads 0.103 deg at 1 MHz and 0.046 deg at 10 MHz (0.058 deg before), and the logic bench (`signoff sim signoff/fencephase.toml logic --corner typical`) prints 0.1026 deg at code 32 on the default files.
