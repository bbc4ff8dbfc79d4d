fencephase model: fencephase2's stages over all 64 codes at 60 GHz, at three gate biases
* The model bench puts the corner header, the cells, fp_load and the top levels ahead of this deck.
* Each stage keeps its own DAC, buffer and filter on the shared references, as in
* fencephase2, and sits on its own ports. The stages thus read as the cascade bench's do.
.option num_threads=1 method=gear reltol=1e-4 klu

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

* code bits through 1 kohm, both stages at one code
Vcode0 c0 0 dc 0
Vcode1 c1 0 dc 0
Vcode2 c2 0 dc 0
Vcode3 c3 0 dc 0
Vcode4 c4 0 dc 0
Vcode5 c5 0 dc 0
Rcodea0 c0 codea0 1k
Rcodea1 c1 codea1 1k
Rcodea2 c2 codea2 1k
Rcodea3 c3 codea3 1k
Rcodea4 c4 codea4 1k
Rcodea5 c5 codea5 1k
Rcodeb0 c0 codeb0 1k
Rcodeb1 c1 codeb1 1k
Rcodeb2 c2 codeb2 1k
Rcodeb3 c3 codeb3 1k
Rcodeb4 c4 codeb4 1k
Rcodeb5 c5 codeb5 1k

* rf ports, stage A on 1 and 2, stage B on 3 and 4
Vport1 rfina 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfouta 0 dc 0 ac 0 portnum 2 z0 50
Vport3 rfinb 0 dc 0 ac 0 portnum 3 z0 50
Vport4 rfoutb 0 dc 0 ac 0 portnum 4 z0 50

Xstagea rfina rfouta vdd 0 codea0 codea1 codea2 codea3 codea4 codea5 vrefh vrefl vgb ibiasa fencephase
+ l1=stage_a_l1 c1=stage_a_c1 l2=stage_a_l2
Xstageb rfinb rfoutb vdd 0 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vrefh vrefl vgb ibiasb fencephase
+ l1=stage_b_l1 c1=stage_b_c1 l2=stage_b_l2

.control
set appendwrite
set wr_singlescale
op
let supply = v(vdd)
set vsupply = $&supply
* control voltages at the ends and the middle, with both strings on the references
* The sp analyses find their own operating points, so no op runs at the other codes.
foreach code 0 32 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vsupply
    alter vcode$bit dc = $&level
  end
  op
  wrdata stages_bias.dat v(xstagea.vctla) v(xstageb.vctla)
  destroy all
end

* every code at each gate bias, stage A's terms then stage B's
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vsupply
    alter vcode$bit dc = $&level
  end
  foreach bias 1.00 0.98 1.02
    alter vgb dc = $bias
    sp lin 1 60e9 60e9
    wrdata stages_s.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
    destroy all
  end
  alter vgb dc = 1.00
end
.endc
.end
