fencephase model: hybrid four-port with the top level's wire loads, and the interstage two-port
* The model bench puts the corner header, the cells and the top levels ahead of this deck.
.option num_threads=1

* 50 ohm ports, IN THRU CPL ISO
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 thru 0 dc 0 ac 0 portnum 2 z0 50
V3 cpl 0 dc 0 ac 0 portnum 3 z0 50
V4 iso 0 dc 0 ac 0 portnum 4 z0 50
Xhybrid in thru cpl iso 0 fp_hybrid
Cwire_thru thru 0 5f
Cwire_cpl cpl 0 5f

* fencephase2's interstage net, stage A's side on port 5
V5 wirea 0 dc 0 ac 0 portnum 5 z0 50
V6 wireb 0 dc 0 ac 0 portnum 6 z0 50
Xwire wirea wireb 0 fp_interstage

.control
sp lin 15 57e9 64e9
set wr_singlescale
wrdata hybrid_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
wrdata interstage_s.dat S_5_5 S_6_5 S_5_6 S_6_6 S_5_1 S_6_4
.endc
.end
