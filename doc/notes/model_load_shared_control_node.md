# Model load sweep: one control node for two loads

The model bench's load deck drives every load at its RF pin with its own port source, all at once, and reads each port's current as that load's admittance. When fencephase2's stage loads were first added, they shared the filter outputs with fencephase's pair: stage A's load on the node of load A, and stage B's on that of load B.

The two loads then coupled through the control node. At 60 GHz the varactor cell's 1 pF control capacitor is about 2.6 ohm, so part of each load's RF current returns through the shared node and the 20 fF wire rather than to VSS alone. Each port current carried some of its neighbour's drive, and the pair of identical loads A and B, which must read the same, differed by 0.42 deg in reflection phase (`load_pair_mismatch_deg`, 4.5e-5 deg before). The varactor fit took the error in, and the model at 60 GHz moved from 0.64 to 0.89 deg off the transistors at typical (`signoff sim signoff/fencephase.toml model --corner typical`, extracted core, on a trial tree).

The stage loads now take a second fp_filter of their own, fed from the same control source, so that no two driven loads share a control node. The source is an AC ground, so the filters do not couple either. The pair mismatch is back at 4.5e-5 deg and the model at 0.64 deg.
