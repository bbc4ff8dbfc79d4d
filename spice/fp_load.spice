* fp_load

* single-stage sizes, the defaults of fp_load and fencephase
* The model bench reads its coil values from this line, so keep the sizes here only.
.param fp_load_l1=165p fp_load_c1=4.75u fp_load_l2=120p

.subckt fp_load RF CTL VGB VSS l1=fp_load_l1 c1=fp_load_c1 l2=fp_load_l2

* dc block, its feed and plate inductance absorbed into L2
* cap_rfcmim carries the feed and plate inductance, plate resistance and the bottom
* plate's substrate network, which cap_cmim leaves out at 60 GHz. The 10 um feed is
* the width of the coil trace it meets.
Xcdc RF blocked VSS cap_rfcmim w=30u l=30u wfeed=10u

* matching network
* C1 sets the impedance step, and 0.2 um on its side moves the worst loss by about 0.3 dB.
* L2 and C1 give up range that the fast corners can spare for loss at the slow corners,
* where the RF path resistance is highest. A shorter L1 gained on both.
Xl2 blocked mid fp_coil inductance={l2}
* C1 is below the 7 um that the kit states for cap_rfcmim, so its fitted feed and plate
* terms are extrapolated. The feed is the widest the plate allows, w - 1.2 um.
Xc1 mid VSS VSS cap_rfcmim w={c1} l={c1} wfeed={c1-1.2u}
Xl1 mid gate fp_coil inductance={l1}

* varactor, gate at VGB through its own rhigh
* rf_path is the drawn cell's RF path, gate stack, spine, control return and VSS
* strap, which the capacitance-only extraction leaves at 0 ohm. layout/fp_varactor_rf_path.py
* writes it with the corner's extraction values.
Rpath gate cell {rf_path}
Xvar cell CTL VGB VSS fp_varactor

* estimated wire loads, the gate one for the trace from L1 to the drawn cell
Cwire_mid mid VSS 2f
Cwire_gate gate VSS 3f

.ends fp_load
