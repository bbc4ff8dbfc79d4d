# RF wiring of the drawn varactor

The first layout of fp_varactor placed the 16 units as four rows of four gates with shared source and drain strips and a contacted poly bar in each gap between rows. Magic extracted 12.7 fF on RF beyond the devices, half of it to CTL, because every bar ran 0.22 um from the ends of the source and drain Metal1 of two rows and the bars are poly over field.

The cell now puts the 16 units on one gate line in two halves of eight. The source and drain contacts sit 0.45 um from the gate and their Metal1 runs sideways to CTL rails 7.2 um out, so only the 18 contacted gate heads, a Metal2 spine over the gate line and the RF stack in the split between the halves carry RF. `signoff extract` then gives 8.3 fF on RF (2.9 fF to CTL, 5.4 fF to VSS). Every unit sees the same poly and metal on both sides, so the line needs no dummy gates.

Note that Magic writes `pre_layout=0` on each extracted MOS, which removes the fringe and overlap capacitance that the kit model adds to an unextracted device (7.3 to 8.0 fF for the 16 units at typical). The cell therefore reads only slightly more capacitance than the schematic in the varactor bench at 60.5 GHz (typical):

| VCTL | C schematic | C extracted | Q schematic | Q extracted |
|---|---|---|---|---|
| 0.3 V | 81.8 fF | 82.9 fF | 1.48 | 1.60 |
| 0.6 V | 42.3 fF | 42.7 fF | 2.43 | 2.66 |
| 0.9 V | 27.8 fF | 28.6 fF | 4.27 | 4.96 |

The extracted Q leaves out the resistance of the RF path, which the benches add in series (`varactor_cut_resistance.md`). Without its RF stack the same gate line still extracts about 5.7 fF in Magic, mostly in the gate heads and the spine, so 1 fF of RF wiring cannot be reached while every gate is contacted at both ends.
