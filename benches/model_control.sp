fencephase model: control path DC transfer and supply ripple
* The model bench puts the corner header, the cells and fp_load ahead of this deck.
.option num_threads=1 method=gear reltol=1e-4 klu

* supplies and references
Vdd vdd 0 dc {vdd} ac 1
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00
* draw IBIAS through a kit nMOS mirror referred to VSS
Iref 0 nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* code bits through 1 kohm, the top bit from the shared rail
Vcode0 c0 0 dc 0
Vcode1 c1 0 dc 0
Vcode2 c2 0 dc 0
Vcode3 c3 0 dc 0
Vcode4 c4 0 dc 0
Vcode5 c5 vdd dc 0
Rcode0 c0 code0 1k
Rcode1 c1 code1 1k
Rcode2 c2 code2 1k
Rcode3 c3 code3 1k
Rcode4 c4 code4 1k
Rcode5 c5 code5 1k

* control path into both loads, wire loads as in the top level
Xdac vdd 0 vrefh vrefl code0 code1 code2 code3 code4 code5 vdac fp_dac
Xbuffer vdd 0 ibias vdac vbuf fp_buffer
Xfilter vbuf vctla vctlb 0 fp_filter
Xloada rfa vctla vgb 0 fp_load
Xloadb rfb vctlb vgb 0 fp_load
Rporta rfa 0 50
Rportb rfb 0 50
Cwire_vdac vdac 0 10f
Cwire_vbuf vbuf 0 20f
Cwire_vctla vctla 0 20f
Cwire_vctlb vctlb 0 20f

.control
set wr_singlescale
set appendwrite
op
let supply = v(vdd)
set vsupply = $&supply

* DC transfer over all 64 codes, with the string's ends and current
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level0 = (floor($code/1) - 2*floor($code/2))*$vsupply
  let level1 = (floor($code/2) - 2*floor($code/4))*$vsupply
  let level2 = (floor($code/4) - 2*floor($code/8))*$vsupply
  let level3 = (floor($code/8) - 2*floor($code/16))*$vsupply
  let level4 = (floor($code/16) - 2*floor($code/32))*$vsupply
  let level5 = (floor($code/32) - 2*floor($code/64) - 1)*$vsupply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  op
  wrdata control_dc.dat v(vdac) v(vbuf) v(vctla) v(vctlb) v(vrefh) v(vrefl) i(vrefh)
  destroy all
end

* supply ripple to the control nodes at mid code, 1 and 10 MHz
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
ac dec 1 1meg 10meg
wrdata control_ripple.dat v(vbuf) v(vctla) v(vctlb)
.endc
.end
