# Cascade bench in one matrix

The first cascade bench held stage A, stage B and the connected fencephase2 in one deck with six ports. It read the right S-parameters, because `sp` drives each port in turn and ends the others in 50 ohm, and the S terms between circuits stayed below 1e-29. It took 196 s at typical, though, against 59 s and 4 s for the two stages and the connected pair as separate decks. About half of the time went into an `op` at each code whose output nothing read, and the direct Newton step failed on most operating points of the large matrix before gmin stepping took over.

The bench is now `benches/cascade_bench.py`, which runs `cascade_stages.sp` and `cascade_pair.sp` in the same run folder and then the post script. Both decks set `noopiter`, so each operating point goes straight to gmin stepping (about 1 s against 8 s), with results equal to 1e-9. The stages' deck still writes the S terms between the two stages, and the post script fails if any exceeds 1e-6. The pair draws its own IBIAS mirrors but shares the 100 ohm reference resistors between its two DAC strings, as the chip would.

Port numbers of `sp` must run from 1 without a gap, or ngspice stops on the port ordering. The interstage net of fencephase2 has no DC path, which Sparse 1.3 passes silently while KLU stops on it as a singular matrix, so `benches/ripple2.sp` sets `rshunt=1e12` for its KLU transients.
