fencephase2 supply ripple at P = 32 and P = 95
.include spice/fp_load.spice
.include spice/fencephase.spice
.include spice/fencephase2.spice
.option num_threads=1 method=gear reltol=1e-5

Vdd vdd 0 dc {vdd} sin({vdd} 0 1e6)
* supplies and references, shared by both stages
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00
* draw each IBIAS through its own kit nMOS mirror referred to VSS
Irefa 0 nrefa dc 10u
XMrefa nrefa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasa ibiasa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Irefb 0 nrefb dc 10u
XMrefb nrefb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasb ibiasb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* code bits through 1 kohm to the shared rail or to VSS, as a logic output drives them
* A high bit thus rides on VDD. The open side of each bit is 1 Tohm.
Rupa0 vdd codea0 1e12
Rupa1 vdd codea1 1e12
Rupa2 vdd codea2 1e12
Rupa3 vdd codea3 1e12
Rupa4 vdd codea4 1e12
Rupa5 vdd codea5 1e12
Rdowna0 codea0 0 1k
Rdowna1 codea1 0 1k
Rdowna2 codea2 0 1k
Rdowna3 codea3 0 1k
Rdowna4 codea4 0 1k
Rdowna5 codea5 0 1k
Rupb0 vdd codeb0 1e12
Rupb1 vdd codeb1 1e12
Rupb2 vdd codeb2 1e12
Rupb3 vdd codeb3 1e12
Rupb4 vdd codeb4 1e12
Rupb5 vdd codeb5 1e12
Rdownb0 codeb0 0 1k
Rdownb1 codeb1 0 1k
Rdownb2 codeb2 0 1k
Rdownb3 codeb3 0 1k
Rdownb4 codeb4 0 1k
Rdownb5 codeb5 0 1k

* rf ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout vdd 0 codea0 codea1 codea2 codea3 codea4 codea5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5
+ vrefh vrefl vgb ibiasa ibiasb fencephase2

.control
op
let supply = v(vdd)
set vsupply = $&supply
destroy all

* each point is 100 times code A plus code B
* P = 32 (A 32, B 0) and P = 95 (A 63, B 32) carry the transients. The other points
* step the stage at mid code either side and the stage at an end code inwards twice,
* for the slope of each stage at its code.
foreach point 3200 3100 3300 3201 3202 6332 6331 6333 6232 6132
  let codea = floor($point/100)
  let codeb = $point - 100*codea
  set name_a = $&codea
  set name_b = $&codeb
  let transient = ($point eq 3200) + ($point eq 6332)
  set ripple = $&transient

  * pull each bit up or down through 1 kohm
  foreach bit 0 1 2 3 4 5
    let high_a = floor(codea/2^$bit) - 2*floor(codea/2^($bit + 1))
    let high_b = floor(codeb/2^$bit) - 2*floor(codeb/2^($bit + 1))
    let up_a = 1e3*high_a + 1e12*(1 - high_a)
    let down_a = 1e3*(1 - high_a) + 1e12*high_a
    let up_b = 1e3*high_b + 1e12*(1 - high_b)
    let down_b = 1e3*(1 - high_b) + 1e12*high_b
    alter rupa{$bit} = $&up_a
    alter rdowna{$bit} = $&down_a
    alter rupb{$bit} = $&up_b
    alter rdownb{$bit} = $&down_b
  end

  * control nodes and phase at 60 GHz
  op
  wrdata op_a{$name_a}_b{$name_b}.dat v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb)
  sp lin 1 60e9 60e9
  wrdata sp_a{$name_a}_b{$name_b}.dat s_1_1 s_2_1 s_1_2 s_2_2

  * 50 mV peak on VDD at the two states
  * The steps are 10 ns and 2 ns against 5 ns and 0.5 ns in ripple.sp, which moved the single
  * stage's control ripple by under 1 %.
  if $ripple
    save v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb) v(vdd)
    alter @vdd[sin] = [ $vsupply 0.05 1e6 ]
    tran 10n 7u 0 10n
    wrdata ripple_a{$name_a}_b{$name_b}_1mhz.dat v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb) v(vdd)
    alter @vdd[sin] = [ $vsupply 0.05 10e6 ]
    tran 2n 2.5u 0 2n
    wrdata ripple_a{$name_a}_b{$name_b}_10mhz.dat v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb) v(vdd)
    delete all
  end
  destroy all
end
rusage
.endc
.end
