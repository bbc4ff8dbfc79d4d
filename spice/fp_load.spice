* fp_load

.subckt fp_load RF CTL VGB VSS

* dc block, its 2.6 ohm absorbed into L2
Xcdc RF blocked cap_cmim w=25.8u l=25.8u

* matching network
Xl2 blocked mid fp_coil inductance=20p
Xc1 mid VSS cap_cmim w=4u l=4u
Xl1 mid gate fp_coil inductance=200p

* varactor, gate at VGB through its own rhigh
Xvar gate CTL VGB VSS fp_varactor

* estimated wire loads
Cwire_mid mid VSS 2f
Cwire_gate gate VSS 3f

.ends fp_load
