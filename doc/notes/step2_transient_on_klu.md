# step2 transient on KLU

The first step2 transient ran on Sparse 1.3 with the step bench's options and took 273 s of its 326 s at typical, for 13.4 us of the connected pair under the controller's gates. Five corners at that rate would have added about 30 core-minutes to CI.

The transient deck now adds `klu rshunt=1e12`. KLU fills the pair's matrix far less than Sparse, as `ripple2.sp` found, and `rshunt` gives the interstage net, which has no DC path, the shunt that KLU needs to factor the matrix. At typical the transient took 114 s, and every figure agreed with the Sparse run (settling 0.9967 us on both, span 208.30 deg on both, code check 0). It ran at all five corners and at the four crossings of `crossings/fencephase_crossings.toml`.

`doc/notes/step_ramp_timestep.md` records that `rshunt=1e12` stopped the single stage's step transient at four corners on Sparse. That deck keeps Sparse and its own tolerances, and the two-stage deck keeps the same tolerances and 5 ns step limit.
