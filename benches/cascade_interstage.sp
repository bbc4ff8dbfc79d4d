fencephase2 interstage net as a two-port
.include spice/fp_load.spice
.include spice/fencephase.spice
.include spice/fencephase2.spice

.option num_threads=1

* rf ports
Vport1 rfa 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfb 0 dc 0 ac 0 portnum 2 z0 50

Xinterstage rfa rfb 0 fp_interstage

.control
* sweep 57 to 64 GHz, unless the start-up file sets sp_sweep to points, start and stop
if $?sp_sweep = 0
  set sp_sweep = ( 15 57e9 64e9 )
end
sp lin $sp_sweep[1] $sp_sweep[2] $sp_sweep[3]
wrdata interstage.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
