varactor Q at 60.5 GHz, rfmode 1 against rfmode 0
.option num_threads=1

* cell under test, rfmode=1 inside
Vrf rf 0 dc 0 ac 1
Cblock rf gate 10u
Vctl ctl 0 dc 0.3
Vgb vgb 0 dc 1.0
Xvar gate ctl vgb 0 fp_varactor

* same 16 units with the quasi-static model
Vrf0 rf0 0 dc 0 ac 1
Cblock0 rf0 gate0 10u
Rbias0 vgb gate0 54k
Vctl0 ctl0 0 dc 0.3
Xq0 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq1 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq2 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq3 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq4 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq5 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq6 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq7 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq8 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq9 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq10 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq11 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq12 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq13 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq14 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0
Xq15 ctl0 gate0 ctl0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 rfmode=0

.control
let fq = 60.5e9
foreach v 0.3 0.6 0.9
  alter vctl dc = $v
  alter vctl0 dc = $v
  ac lin 1 60.5e9 60.5e9
  let yrf = -i(vrf)
  let yqs = -i(vrf0)
  let c_ff = imag(yrf)/(2*pi*fq)*1e15
  let q1 = imag(yrf)/real(yrf)
  let q0 = imag(yqs)/real(yqs)
  let tag = $v*10
  echo "varactor_c_ff_$&tag = $&c_ff"
  echo "varactor_q_rfmode1_$&tag = $&q1"
  echo "varactor_q_rfmode0_$&tag = $&q0"
  let ratio = q1/q0
  echo "varactor_q_ratio_$&tag = $&ratio"
end
rusage
.endc
.end
