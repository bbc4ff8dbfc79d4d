fencephase model: whole circuit over all 64 codes, across the band and the gate bias tolerance
* The model bench puts the corner header, the cells, fp_load and the top level ahead of this deck.
.option num_threads=1 method=gear reltol=1e-4 klu

* supplies and references
Vdd vdd 0 dc {vdd}
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00
* draw IBIAS through a kit nMOS mirror referred to VSS
Iref 0 nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* code bits through 1 kohm
Vcode0 c0 0 dc 0
Vcode1 c1 0 dc 0
Vcode2 c2 0 dc 0
Vcode3 c3 0 dc 0
Vcode4 c4 0 dc 0
Vcode5 c5 0 dc 0
Rcode0 c0 code0 1k
Rcode1 c1 code1 1k
Rcode2 c2 code2 1k
Rcode3 c3 code3 1k
Rcode4 c4 code4 1k
Rcode5 c5 code5 1k

* rf ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
set appendwrite
set wr_singlescale
op
let supply = v(vdd)
set vsupply = $&supply
* control voltages at the ends and the middle, which the model's control map must follow
* The sp analyses find their own operating points, so no op runs at the other codes.
foreach code 0 32 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vsupply
    alter vcode$bit dc = $&level
  end
  op
  wrdata circuit_bias.dat v(xdut.vctla) v(xdut.vctlb)
  destroy all
end

* every code across the band, then at the ends of the gate bias tolerance at 60 GHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$vsupply
    alter vcode$bit dc = $&level
  end
  sp lin 15 57e9 64e9
  wrdata circuit_s.dat s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
  alter vgb dc = 0.98
  sp lin 1 60e9 60e9
  wrdata circuit_vgb_low.dat s_2_1
  destroy all
  alter vgb dc = 1.02
  sp lin 1 60e9 60e9
  wrdata circuit_vgb_high.dat s_2_1
  destroy all
  alter vgb dc = 1.00
end
.endc
.end
