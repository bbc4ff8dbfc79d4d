fencephase model: both loads against control voltage
* The model bench puts the corner header, the cells and fp_load ahead of this deck.
.option num_threads=1 method=gear reltol=1e-4

* control voltage into the filter, its outputs loaded as in the top level
Vctl ctl 0 dc 0.6
Xfilter ctl ctla ctlb 0 fp_filter
Cwire_vctla ctla 0 20f
Cwire_vctlb ctlb 0 20f
Vgb vgb 0 dc 1.00

* both loads driven at their RF pins
Vporta rfa 0 dc 0 ac 1
Vportb rfb 0 dc 0 ac 1
Xloada rfa ctla vgb 0 fp_load
Xloadb rfb ctlb vgb 0 fp_load

* Keep the 0.5 GHz steps, because the bench needs 60 GHz for the model and 57, 60.5
* and 64 GHz for the varactor fit.
.control
set wr_singlescale
set appendwrite
let volts = 0.10
while volts < 1.1005
  alter vctl dc = $&volts
  op
  wrdata load_bias.dat v(ctla) v(ctlb)
  ac lin 15 57e9 64e9
  wrdata load_a.dat i(vporta) v(xloada.blocked) v(xloada.mid) v(xloada.gate)
  wrdata load_b.dat i(vportb)
  destroy all
  let volts = volts + 0.01
end
.endc
.end
