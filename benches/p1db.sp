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

* 50 ohm source and load
Vin src 0 dc 0 sin(0 0.2 60e9)
Rsource src rfin 50
Rload rfout 0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
op
let supply = v(vdd)
set vsupply = $&supply
setplot const
compose amplitudes values 0.20000 0.39905 0.44774 0.50238 0.56368 0.63246 0.70963 0.79621 0.89337 1.00237 1.12468 1.26191 1.41589 1.58866

* codes 0, 32 and 63, each over the input powers of p1db_post.py
* The amplitudes are the source peaks for -10 dBm, then -4 to 8 dBm in 1 dB steps.
foreach code 0 32 63
  let level0 = (floor($code/1) - 2*floor($code/2))*$vsupply
  let level1 = (floor($code/2) - 2*floor($code/4))*$vsupply
  let level2 = (floor($code/4) - 2*floor($code/8))*$vsupply
  let level3 = (floor($code/8) - 2*floor($code/16))*$vsupply
  let level4 = (floor($code/16) - 2*floor($code/32))*$vsupply
  let level5 = (floor($code/32) - 2*floor($code/64))*$vsupply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let amplitude = amplitudes[$index]
    alter @vin[sin] = [ 0 $&amplitude 60e9 ]
    tran 0.5p 0.6n 0 0.5p
    wrdata p1db_{$code}_{$index}.dat v(rfout) v(xdut.xloada.gate) v(src)
    destroy all
  end
  echo "code $code swept"
end
.endc
.end
