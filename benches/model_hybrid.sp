fencephase model: hybrid four-port with the top level's wire loads
* The model bench puts the corner header and the cells ahead of this deck.
.option num_threads=1

* 50 ohm ports, IN THRU CPL ISO
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 thru 0 dc 0 ac 0 portnum 2 z0 50
V3 cpl 0 dc 0 ac 0 portnum 3 z0 50
V4 iso 0 dc 0 ac 0 portnum 4 z0 50
Xhybrid in thru cpl iso 0 fp_hybrid
Cwire_thru thru 0 5f
Cwire_cpl cpl 0 5f

.control
sp lin 15 57e9 64e9
set wr_singlescale
wrdata hybrid_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
