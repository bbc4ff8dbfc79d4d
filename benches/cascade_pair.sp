fencephase2 at six phase words
.include spice/fp_load.spice
.include spice/fencephase.spice
.include spice/fencephase2.spice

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

* code bits through 1 kohm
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
Vport1 rfinp 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfoutp 0 dc 0 ac 0 portnum 2 z0 50

* both DAC strings on one reference, as on the chip
Xpair rfinp rfoutp vdd 0 codea0 codea1 codea2 codea3 codea4 codea5
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vrefh vrefl vgb ibiasa ibiasb fencephase2

.control
op
let supply = v(vdd)
set vsupply = $&supply

* drop on the shared references, both strings drawing
let drop_high = 1000*(v(refh_src) - v(vrefh))
let drop_low = 1000*(v(vrefl) - v(refl_src))
echo "reference_drop_high_mv = $&drop_high"
echo "reference_drop_low_mv = $&drop_low"

* step the pair through the sequential map
foreach state 0 32 63 64 95 126
  let codea = min($state, 63)
  let codeb = $state - codea
  foreach bit 0 1 2 3 4 5
    let levela = (floor(codea/2^$bit) - 2*floor(codea/2^($bit+1)))*$vsupply
    let levelb = (floor(codeb/2^$bit) - 2*floor(codeb/2^($bit+1)))*$vsupply
    alter vcodea$bit dc = $&levela
    alter vcodeb$bit dc = $&levelb
  end

  sp lin 15 57e9 64e9
  wrdata pair_{$state}.dat s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
end
.endc
.end
