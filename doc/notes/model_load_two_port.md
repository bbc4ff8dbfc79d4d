# Model load: Cdc as a measured two-port

The DC block Cdc and the shunt C1 of `spice/fp_load.spice` are `cap_rfcmim` devices. Their kit model puts the feed and plate inductance (about 15 pH on the 30 um Cdc), the plate and skin resistance and a substrate network (Cox into Csub and Rsub) on the bottom plate in series and shunt with the MIM capacitance. At 60 GHz the 1.35 pF block is only about -j2 ohm, so the 15 pH outweighs it and Cdc looks inductive from its terminals. The model fit had read Cdc as 1 / (j 2 pi f Z) from the probed nodes, got -0.71 to -0.48 pF and stopped. A single capacitance cannot describe either element any more, and fitting one would hide the substrate path.

The model bench now measures both elements at every frequency of the load sweep (57 to 64 GHz in 0.5 GHz steps). The current into L2 follows from the probed nodes and the drawn coil, so the bench fits Cdc's ABCD matrix from RF to L2 by least squares over the control sweep. C1 is taken as the impedance v(mid) / (I_L2 - I_L1), which includes the 2 fF wire at that node. The model's load is (A Z + B) / (C Z + D), where Z is L2 in series with C1 parallel to L1 and the varactor branch. The parameter file carries A, B, C, D and Z_C1 at 60 GHz (`cdc_a_re` to `cdc_d_im`, `zc1_re`, `zc1_im`), and the varactor branch is still fitted at 57, 60.5 and 64 GHz with the measured elements at those frequencies.

The fit fails when any of the following checks exceeds 1e-6, or when the control sweep moves the inner impedance too little to separate A from B (condition number above 1e4):

| Figure | Meaning | Typical |
|---|---|---|
| cdc_fit_residual | worst relative residual of the two-port fit over the control sweep | 1.9e-11 |
| cdc_reciprocity_error | worst abs(AD - BC - 1) | 8.6e-12 |
| zc1_spread | worst relative change of Z_C1 with control voltage | 1.3e-10 |

These elements are linear and the bench reads 11 digits from ngspice, so the checks should sit near 1e-10. Note that they also check the drawn coils. A coil value in `fp_load.spice` that is off by 0.1 % breaks reciprocity (L2) or moves Z_C1 with control voltage (L1) by about 1e-3. If a check trips after you edit the load, check the coil values before you look at the capacitors.

The bench also prints the elements at 60 GHz in place of the old `cdc_pf` and `c1_ff`:

| Figure | Meaning | Typical |
|---|---|---|
| cdc_b_re_ohm, cdc_b_im_ohm | B of the Cdc two-port, close to its series impedance | 0.58, 4.21 |
| cdc_c_im_ms | imaginary part of C, the bottom plate's shunt to the substrate (mS) | 4.01 |
| zc1_re_ohm, zc1_im_ohm | impedance of C1 with its wire | 0.45, -69.5 |

With the measured elements, the model at typical is within 0.62 deg of the transistors in S21 phase at 60 GHz, worst of 64 codes, and the load fit is within 1.08 deg (model bench at typical, `--samples 0`, extracted core).
