hybrid four-port
.option num_threads=1

* 50 ohm ports, IN THRU CPL ISO
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 thru 0 dc 0 ac 0 portnum 2 z0 50
V3 cpl 0 dc 0 ac 0 portnum 3 z0 50
V4 iso 0 dc 0 ac 0 portnum 4 z0 50
Xhybrid in thru cpl iso 0 fp_hybrid

.control
sp lin 71 57e9 64e9

* write the full S matrix for the post script
set wr_singlescale
set wr_vecnames
wrdata hybrid_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
rusage
.endc
.end
