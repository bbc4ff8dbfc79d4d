fencephase2 stages over 64 codes, uncoupled
.include spice/fp_load.spice
.include spice/fencephase.spice
.include spice/fencephase2.spice

* go straight to gmin stepping
* The direct Newton attempt fails at most codes of this matrix and costs about 8 s
* an operating point, where gmin stepping alone takes about 1 s.
.option num_threads=1 method=gear reltol=1e-4 noopiter

* supplies and references
Vdd vdd 0 dc {vdd}
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00

* draw each IBIAS through its own kit nMOS mirror
Irefa 0 nrefa dc 10u
XMrefa nrefa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasa ibiasa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Irefb 0 nrefb dc 10u
XMrefb nrefb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasb ibiasb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* code bits through 1 kohm, single stage A
Vcodea0 ca0 0 dc 0
Vcodea1 ca1 0 dc 0
Vcodea2 ca2 0 dc 0
Vcodea3 ca3 0 dc 0
Vcodea4 ca4 0 dc 0
Vcodea5 ca5 0 dc 0
Rcodea0 ca0 codea0 1k
Rcodea1 ca1 codea1 1k
Rcodea2 ca2 codea2 1k
Rcodea3 ca3 codea3 1k
Rcodea4 ca4 codea4 1k
Rcodea5 ca5 codea5 1k

* code bits through 1 kohm, single stage B
Vcodeb0 cb0 0 dc 0
Vcodeb1 cb1 0 dc 0
Vcodeb2 cb2 0 dc 0
Vcodeb3 cb3 0 dc 0
Vcodeb4 cb4 0 dc 0
Vcodeb5 cb5 0 dc 0
Rcodeb0 cb0 codeb0 1k
Rcodeb1 cb1 codeb1 1k
Rcodeb2 cb2 codeb2 1k
Rcodeb3 cb3 codeb3 1k
Rcodeb4 cb4 codeb4 1k
Rcodeb5 cb5 codeb5 1k

* rf ports
* sp drives every portnum source in turn and ends the others in z0, so the two
* stages, which share only DC sources, each read as their own two-port. Port
* numbers must run from 1 without a gap, or ngspice stops on the port ordering.
Vport1 rfina 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfouta 0 dc 0 ac 0 portnum 2 z0 50
Vport3 rfinb 0 dc 0 ac 0 portnum 3 z0 50
Vport4 rfoutb 0 dc 0 ac 0 portnum 4 z0 50

* single stages with the fencephase2 sizes, uncoupled
Xstagea rfina rfouta vdd 0 codea0 codea1 codea2 codea3 codea4 codea5 vrefh vrefl vgb ibiasa fencephase
+ l1=stage_a_l1 c1=stage_a_c1 l2=stage_a_l2
Xstageb rfinb rfoutb vdd 0 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vrefh vrefl vgb ibiasb fencephase
+ l1=stage_b_l1 c1=stage_b_c1 l2=stage_b_l2

.control
op
let supply = v(vdd)

* series resistance of the drawn RF path, as simulated
let rf_path = @r.xstagea.xloada.rpath[resistance]
echo "rf_path_ohm = $&rf_path"
set vsupply = $&supply

* sweep 57 to 64 GHz, unless the start-up file sets sp_sweep to points, start and stop
if $?sp_sweep = 0
  set sp_sweep = ( 15 57e9 64e9 )
end

* step both stages together
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vsupply
    alter vcodea$bit dc = $&level
    alter vcodeb$bit dc = $&level
  end

  * each stage's own ports, then the terms between the stages
  sp lin $sp_sweep[1] $sp_sweep[2] $sp_sweep[3]
  wrdata stagea_{$code}.dat s_1_1 s_2_1 s_1_2 s_2_2
  wrdata stageb_{$code}.dat s_3_3 s_4_3 s_3_4 s_4_4
  wrdata coupling_{$code}.dat s_3_1 s_4_2 s_1_3 s_2_4

  * free the plots, which otherwise fill memory over 64 codes
  destroy all
end
.endc
.end
