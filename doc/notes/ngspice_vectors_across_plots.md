# ngspice vectors across analyses

The code sweeps first kept the supply level in a vector made with `let` after the first operating point. Each later analysis opens a new plot, and the vector was no longer found there, so the code levels came out wrong. The benches now keep such values in control variables (`set vsupply = $&supply`), which every plot can read.

The same sweeps kept every plot of 64 operating points and S-parameter runs. With two copies of the whole circuit in the step bench, ngspice grew past 5 GB and three corners were killed for lack of memory. Each sweep now writes its data file and then runs `destroy all`.

`wrs2p` stopped with "No Rbase vector given" after an `.sp` run started from the control section, so the benches write S-parameters with `wrdata` and build the networks in the post scripts.
