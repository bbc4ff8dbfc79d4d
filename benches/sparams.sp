fencephase S-parameters over all 64 codes
.include spice/fp_load.spice
.include spice/fencephase.spice
.option num_threads=1 method=gear reltol=1e-4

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
op
let supply = v(vdd)

* series resistance of the drawn RF path, as simulated
let rf_path = @r.xdut.xloada.rpath[resistance]
echo "rf_path_ohm = $&rf_path"
set vsupply = $&supply

* sweep 57 to 64 GHz, unless the start-up file sets sp_sweep to points, start and stop
if $?sp_sweep = 0
  set sp_sweep = ( 15 57e9 64e9 )
end

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = floor($code/1) - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit5 = floor($code/32) - 2*floor($code/64)
  let level0 = bit0*$vsupply
  let level1 = bit1*$vsupply
  let level2 = bit2*$vsupply
  let level3 = bit3*$vsupply
  let level4 = bit4*$vsupply
  let level5 = bit5*$vsupply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5

  * gate bias and control point
  op
  wrdata op_{$code}.dat v(xdut.xloada.gate) v(xdut.xloadb.gate) v(vgb) i(vgb) v(xdut.vctla) v(xdut.vctlb) v(xdut.vdac)

  sp lin $sp_sweep[1] $sp_sweep[2] $sp_sweep[3]
  wrdata code_{$code}.dat s_1_1 s_2_1 s_1_2 s_2_2

  * free the plots, which otherwise fill memory over 64 codes
  destroy all
end
rusage
.endc
.end
