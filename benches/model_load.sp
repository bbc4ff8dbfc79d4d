fencephase model: every load against control voltage, at two gate biases
* The model bench puts the corner header, the cells, fp_load and the top levels ahead of this deck.
.option num_threads=1 method=gear reltol=1e-4 klu

* control voltage into two filters, their outputs loaded as in the top level
* The stage loads take a filter of their own, because two loads on one control node
* couple through it and each port's current would carry the other's drive.
Vctl ctl 0 dc 0.6
Xfilter ctl ctla ctlb 0 fp_filter
Xfilter_stages ctl ctlsa ctlsb 0 fp_filter
Cwire_vctla ctla 0 20f
Cwire_vctlb ctlb 0 20f
Cwire_vctlsa ctlsa 0 20f
Cwire_vctlsb ctlsb 0 20f
Vgb vgb 0 dc 1.00

* fencephase's loads and fencephase2's stage loads, driven at their RF pins
Vporta rfa 0 dc 0 ac 1
Vportb rfb 0 dc 0 ac 1
Vportsa rfsa 0 dc 0 ac 1
Vportsb rfsb 0 dc 0 ac 1
Xloada rfa ctla vgb 0 fp_load
Xloadb rfb ctlb vgb 0 fp_load
Xstagea rfsa ctlsa vgb 0 fp_load l1=stage_a_l1 c1=stage_a_c1 l2=stage_a_l2
Xstageb rfsb ctlsb vgb 0 fp_load l1=stage_b_l1 c1=stage_b_c1 l2=stage_b_l2

* Keep the 0.5 GHz steps, because the bench needs 57, 60, 60.5 and 64 GHz.
* The bias stays just past the control window of every corner.
.control
set wr_singlescale
set appendwrite
let volts = 0.20
while volts < 1.0005
  alter vctl dc = $&volts
  op
  wrdata load_bias.dat v(ctla) v(ctlb)
  ac lin 15 57e9 64e9
  wrdata load_a.dat i(vporta) v(xloada.blocked) v(xloada.mid) v(xloada.gate)
  wrdata load_b.dat i(vportb)
  wrdata load_stage_a.dat i(vportsa) v(xstagea.blocked) v(xstagea.mid) v(xstagea.gate)
  wrdata load_stage_b.dat i(vportsb) v(xstageb.blocked) v(xstageb.mid) v(xstageb.gate)
  destroy all
  let volts = volts + 0.01
end

* fencephase's load again at the second gate bias, for the body coefficient
alter vgb dc = 1.05
let volts = 0.20
while volts < 1.0005
  alter vctl dc = $&volts
  op
  wrdata load_vgb_bias.dat v(ctla) v(ctlb)
  ac lin 15 57e9 64e9
  wrdata load_vgb.dat i(vporta)
  destroy all
  let volts = volts + 0.01
end
.endc
.end
