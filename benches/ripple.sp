fencephase supply ripple at mid code
.include spice/fp_load.spice
.include spice/fencephase.spice
.option num_threads=1 method=gear reltol=1e-5

Vdd vdd 0 dc {vdd} sin({vdd} 0 1e6)
* supplies and references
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
* the top bit is high at mid code and then rides on the shared rail like any logic output
Vcode5 c5 vdd dc 0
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
set vsupply = $&supply

* phase at codes 0, 31, 33 and 63
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = -$vsupply
  op
  wrdata op_0.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_0.dat s_1_1 s_2_1 s_1_2 s_2_2
  alter vcode0 dc = $vsupply
  alter vcode1 dc = $vsupply
  alter vcode2 dc = $vsupply
  alter vcode3 dc = $vsupply
  alter vcode4 dc = $vsupply
  alter vcode5 dc = -$vsupply
  op
  wrdata op_31.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_31.dat s_1_1 s_2_1 s_1_2 s_2_2
  alter vcode0 dc = $vsupply
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = 0
  op
  wrdata op_33.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_33.dat s_1_1 s_2_1 s_1_2 s_2_2
  alter vcode0 dc = $vsupply
  alter vcode1 dc = $vsupply
  alter vcode2 dc = $vsupply
  alter vcode3 dc = $vsupply
  alter vcode4 dc = $vsupply
  alter vcode5 dc = 0
  op
  wrdata op_63.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_63.dat s_1_1 s_2_1 s_1_2 s_2_2

* phase against VGB at mid code, control node held by the buffer
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = 0
  alter vgb dc = 0.99
  op
  wrdata op_vgb_low.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_vgb_low.dat s_1_1 s_2_1 s_1_2 s_2_2
  alter vgb dc = 1.01
  op
  wrdata op_vgb_high.dat v(xdut.vctla) v(xdut.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_vgb_high.dat s_1_1 s_2_1 s_1_2 s_2_2
  alter vgb dc = 1.00

* 1 MHz from VGB, VREFH and VREFL to both gates and control nodes, one source at a time
  alter @vport1[acmag] = 0
  foreach source vgb vrefh vrefl
    alter @{$source}[acmag] = 1
    ac lin 1 1e6 1e6
    wrdata ac_{$source}.dat v(xdut.xloada.cell) v(xdut.vctla) v(xdut.xloadb.cell) v(xdut.vctlb)
    alter @{$source}[acmag] = 0
  end

* 50 mV peak on VDD at mid code
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = 0
  alter @vdd[sin] = [ $vsupply 0.05 1e6 ]
  tran 5n 7u 0 5n
  wrdata ripple_1mhz.dat v(xdut.vctla) v(xdut.vctlb) v(xdut.vbuf) v(vdd)
  alter @vdd[sin] = [ $vsupply 0.05 10e6 ]
  tran 0.5n 2.5u 0 0.5n
  wrdata ripple_10mhz.dat v(xdut.vctla) v(xdut.vctlb) v(xdut.vbuf) v(vdd)
rusage
.endc
.end
