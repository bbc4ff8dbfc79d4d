* fencephase top level

.subckt fencephase RFIN RFOUT VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREFH VREFL VGB IBIAS
+ l1=fp_load_l1 c1=fp_load_c1 l2=fp_load_l2

* rf path
Xhybrid RFIN thru cpl RFOUT VSS fp_hybrid
Xloada thru vctla VGB VSS fp_load l1={l1} c1={c1} l2={l2}
Xloadb cpl vctlb VGB VSS fp_load l1={l1} c1={c1} l2={l2}

* control path
Xdac VDD VSS VREFH VREFL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 vdac fp_dac
Xbuffer VDD VSS IBIAS vdac vbuf fp_buffer
Xfilter vbuf vctla vctlb VSS fp_filter

* estimated wire loads
Cwire_thru thru VSS 5f
Cwire_cpl cpl VSS 5f
Cwire_vdac vdac VSS 10f
Cwire_vbuf vbuf VSS 20f
Cwire_vctla vctla VSS 20f
Cwire_vctlb vctlb VSS 20f

.ends fencephase
