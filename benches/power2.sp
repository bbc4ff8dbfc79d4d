fencephase2 power at P = 0 and P = 126 with the controller clocked
.include spice/fp_load.spice
.include spice/fencephase.spice
.include spice/fencephase2.spice
.include build/ctrl/fencephase2_ctrl.spice
* Same tolerances and step limit as the step benches, which carry the supply ramp.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5

* supply ramp, shared by the analog blocks and the logic levels
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00

* draw each IBIAS through its own kit nMOS mirror
Irefa 0 nrefa dc 10u
XMrefa nrefa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasa ibiasa nrefa 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Irefb 0 nrefb dc 10u
XMrefb nrefb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbiasb ibiasb nrefb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* 20 ns clock, on from 1.785 to 2.045 us and from 2.585 us to the end
* Run the clock only around the loads and the two windows, because a clocked microsecond
* of the pair costs several unclocked ones. The gate switches halfway through a low phase.
Vclk_free clk_free 0 pulse(0 {vdd} 1.21u 0.1n 0.1n 9.9n 20n)
Vclk_gate clk_gate 0 pwl(0 0 1.785u 0 1.7851u 1 2.045u 1 2.0451u 0 2.585u 0 2.5851u 1)
Bclk clk_drive 0 v = v(clk_free)*v(clk_gate)
Vrst rst_n_drive 0 pwl(0 0 1.2u 0 1.2001u {vdd})

* load and update inside each window: P = 0 at 1.8 us, P = 126 at 2.0 us and again at 2.6 us
* The P = 126 window opens 0.57 us after its step, which left the analog current within
* 0.1 % of its value after a 1 us wait. Each window holds 10 clock periods around one load
* and one update, so the controller reads about 1 uW higher than over 25 periods.
Vload load_drive 0 pwl(0 0
+ 1.8u 0 1.8001u {vdd} 1.82u {vdd} 1.8201u 0
+ 2.0u 0 2.0001u {vdd} 2.02u {vdd} 2.0201u 0
+ 2.6u 0 2.6001u {vdd} 2.62u {vdd} 2.6201u 0)
Vupdate update_drive 0 pwl(0 0
+ 1.82u 0 1.8201u {vdd} 1.84u {vdd} 1.8401u 0
+ 2.02u 0 2.0201u {vdd} 2.04u {vdd} 2.0401u 0
+ 2.62u 0 2.6201u {vdd} 2.64u {vdd} 2.6401u 0)
* bit 0 stays low in 126
Vphase_low phase_low_drive 0 dc 0
Vphase_in phase_in_drive 0 pwl(0 0 1.9u 0 1.9001u {vdd})

* controller inputs through 1 kohm from 100 ps edges
Rdrive_clk clk_drive clk 1k
Rdrive_rst_n rst_n_drive rst_n 1k
Rdrive_load load_drive load 1k
Rdrive_update update_drive update 1k
Rdrive_phase_in0 phase_low_drive phase_in0 1k
Rdrive_phase_in1 phase_in_drive phase_in1 1k
Rdrive_phase_in2 phase_in_drive phase_in2 1k
Rdrive_phase_in3 phase_in_drive phase_in3 1k
Rdrive_phase_in4 phase_in_drive phase_in4 1k
Rdrive_phase_in5 phase_in_drive phase_in5 1k
Rdrive_phase_in6 phase_in_drive phase_in6 1k

* controller gates on the shared rail, their current read apart
Vsense_ctrl vdd vdd_ctrl dc 0
Xctrl clk rst_n phase_in0 phase_in1 phase_in2 phase_in3 phase_in4 phase_in5 phase_in6 load update
+ codea0 codea1 codea2 codea3 codea4 codea5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vdd_ctrl 0 fencephase2_ctrl

* rf ports terminated
Rport1 rfin 0 50
Rport2 rfout 0 50

* both DAC strings on the one VREFH, as on the chip
Xdut rfin rfout vdd 0 codea0 codea1 codea2 codea3 codea4 codea5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5
+ vrefh vrefl vgb ibiasa ibiasb fencephase2

.control
save i(vdd) i(vrefh) i(vgb) i(vsense_ctrl) v(codea0) v(codea5) v(codeb0) v(codeb5) v(vdd)
* Solve the clocked transient on Sparse 1.3, because KLU took over 15 minutes for it
* with the drawn DAC, while Sparse finds the operating point at typical quickly.
option sparse
tran 1n 2.8u 0 5n
let supply = v(vdd)
meas tran vsupply find supply at=2.8u

* check the codes that each window holds, all low at P = 0 and all high at P = 126
meas tran codea0_low find v(codea0) at=1.95u
meas tran codea5_low find v(codea5) at=1.95u
meas tran codeb0_low find v(codeb0) at=1.95u
meas tran codeb5_low find v(codeb5) at=1.95u
meas tran codea0_high find v(codea0) at=2.75u
meas tran codea5_high find v(codea5) at=2.75u
meas tran codeb0_high find v(codeb0) at=2.75u
meas tran codeb5_high find v(codeb5) at=2.75u
let code_errors = 0
if codea0_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if codea5_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if codeb0_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if codeb5_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if codea0_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
if codea5_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
if codeb0_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
if codeb5_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
echo "window_code_errors = $&code_errors"

* average each window over 10 clock periods
meas tran supply_0 avg i(vdd) from=1.8u to=2.0u
meas tran reference_0 avg i(vrefh) from=1.8u to=2.0u
meas tran gate_0 avg i(vgb) from=1.8u to=2.0u
meas tran ctrl_0 avg i(vsense_ctrl) from=1.8u to=2.0u
meas tran supply_126 avg i(vdd) from=2.6u to=2.8u
meas tran reference_126 avg i(vrefh) from=2.6u to=2.8u
meas tran gate_126 avg i(vgb) from=2.6u to=2.8u
meas tran ctrl_126 avg i(vsense_ctrl) from=2.6u to=2.8u

let vdd_mw_0 = -vsupply*supply_0*1e3
let string_mw_0 = -vsupply*reference_0*1e3
let vgb_uw_0 = vsupply*abs(gate_0)*1e6
let ctrl_uw_0 = vsupply*ctrl_0*1e6
let total_mw_0 = vdd_mw_0 + string_mw_0 + vgb_uw_0/1e3
let vdd_mw_126 = -vsupply*supply_126*1e3
let string_mw_126 = -vsupply*reference_126*1e3
let vgb_uw_126 = vsupply*abs(gate_126)*1e6
let ctrl_uw_126 = vsupply*ctrl_126*1e6
let total_mw_126 = vdd_mw_126 + string_mw_126 + vgb_uw_126/1e3
echo "vdd_p0_mw = $&vdd_mw_0"
echo "string_p0_mw = $&string_mw_0"
echo "vgb_p0_uw = $&vgb_uw_0"
echo "ctrl_p0_uw = $&ctrl_uw_0"
echo "total_p0_mw = $&total_mw_0"
echo "vdd_p126_mw = $&vdd_mw_126"
echo "string_p126_mw = $&string_mw_126"
echo "vgb_p126_uw = $&vgb_uw_126"
echo "ctrl_p126_uw = $&ctrl_uw_126"
echo "total_p126_mw = $&total_mw_126"

* means of the two settled words, the controller's current inside I(VDD)
* The total is left out when a window holds the wrong codes, so the row cannot pass on it.
let ctrl_mean = (ctrl_uw_0 + ctrl_uw_126)/2
echo "ctrl_uw = $&ctrl_mean"
let total = (total_mw_0 + total_mw_126)/2
if code_errors = 0
  echo "total_mw = $&total"
end
rusage
.endc
.end
