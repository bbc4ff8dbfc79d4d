* fp_load

.subckt fp_load RF CTL VGB VSS

* dc block, its 2 ohm absorbed into L2
Xcdc RF blocked cap_cmim w=30u l=30u

* matching network
* C1 sets the impedance step, and 0.2 um on its side moves the worst loss by about 0.3 dB.
Xl2 blocked mid fp_coil inductance=110p
Xc1 mid VSS cap_cmim w=4.9u l=4.9u
Xl1 mid gate fp_coil inductance=190p

* varactor, gate at VGB through its own rhigh
* rcut_varactor is the drawn cell's cut resistance, gate stack and control return,
* which the capacitance-only extraction leaves out; layout/fp_varactor.tcl writes it.
Rcut gate cell {rcut_varactor}
Xvar cell CTL VGB VSS fp_varactor

* estimated wire loads, the gate one for the trace from L1 to the drawn cell
Cwire_mid mid VSS 2f
Cwire_gate gate VSS 3f

.ends fp_load
