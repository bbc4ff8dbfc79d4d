fencephase input compression at 60 GHz
.include spice/fp_load.spice
.include spice/fencephase.spice
.option num_threads=1 method=gear reltol=1e-4

Vdd vdd 0 dc {vdd}
* supplies and references
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00
Ibias ibias 0 dc 10u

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

* 50 ohm source and load
Vin src 0 dc 0 sin(0 0.2 60e9)
Rsource src rfin 50
Rload rfout 0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
op
let supply = v(vdd)
set vsupply = $&supply

* code 0
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = 0
  alter @vin[sin] = [ 0 0.20000 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_0_0.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 0.79621 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_0_1.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.00237 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_0_2.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.26191 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_0_3.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.58866 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_0_4.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all

* code 32
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode5 dc = $vsupply
  alter @vin[sin] = [ 0 0.20000 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_32_0.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 0.79621 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_32_1.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.00237 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_32_2.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.26191 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_32_3.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.58866 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_32_4.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all

* code 63
  alter vcode0 dc = $vsupply
  alter vcode1 dc = $vsupply
  alter vcode2 dc = $vsupply
  alter vcode3 dc = $vsupply
  alter vcode4 dc = $vsupply
  alter vcode5 dc = $vsupply
  alter @vin[sin] = [ 0 0.20000 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_63_0.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 0.79621 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_63_1.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.00237 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_63_2.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.26191 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_63_3.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
  alter @vin[sin] = [ 0 1.58866 60e9 ]
  tran 0.5p 0.6n 0 0.5p
  wrdata p1db_63_4.dat v(rfout) v(xdut.xloada.gate) v(src)
  destroy all
.endc
.end
