fencephase power at codes 0 and 63 with the controller clocked
.include spice/fp_load.spice
.include spice/fencephase.spice
.include build/ctrl/fencephase_ctrl.spice
* Same tolerances and step limit as the step bench, which carry the supply ramp.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5

* supply ramp, shared by the analog blocks and the logic levels
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vrefh refh_src 0 dc 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 dc 1.00
* draw IBIAS through a kit nMOS mirror referred to VSS
Iref 0 nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* 20 ns clock from reset release to the end
Vclk clk_drive 0 pulse(0 {vdd} 1.21u 0.1n 0.1n 9.9n 20n)
Vrst rst_n_drive 0 pwl(0 0 1.2u 0 1.2001u {vdd})

* load and update inside each window: code 0 at 2 us, code 63 at 2.5 us and again at 3.5 us
Vload load_drive 0 pwl(0 0
+ 2.0u 0 2.0001u {vdd} 2.02u {vdd} 2.0201u 0
+ 2.5u 0 2.5001u {vdd} 2.52u {vdd} 2.5201u 0
+ 3.5u 0 3.5001u {vdd} 3.52u {vdd} 3.5201u 0)
Vupdate update_drive 0 pwl(0 0
+ 2.02u 0 2.0201u {vdd} 2.04u {vdd} 2.0401u 0
+ 2.52u 0 2.5201u {vdd} 2.54u {vdd} 2.5401u 0
+ 3.52u 0 3.5201u {vdd} 3.54u {vdd} 3.5401u 0)
Vcode_in code_in_drive 0 pwl(0 0 2.4u 0 2.4001u {vdd})

* controller inputs through 1 kohm from 100 ps edges
Rdrive_clk clk_drive clk 1k
Rdrive_rst_n rst_n_drive rst_n 1k
Rdrive_load load_drive load 1k
Rdrive_update update_drive update 1k
Rdrive_code_in0 code_in_drive code_in0 1k
Rdrive_code_in1 code_in_drive code_in1 1k
Rdrive_code_in2 code_in_drive code_in2 1k
Rdrive_code_in3 code_in_drive code_in3 1k
Rdrive_code_in4 code_in_drive code_in4 1k
Rdrive_code_in5 code_in_drive code_in5 1k

* controller gates on the shared rail, their current read apart
Vsense_ctrl vdd vdd_ctrl dc 0
Xctrl clk rst_n code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 load update
+ code0 code1 code2 code3 code4 code5 vdd_ctrl 0 fencephase_ctrl

* rf ports terminated
Rport1 rfin 0 50
Rport2 rfout 0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
save i(vdd) i(vrefh) i(vgb) i(vsense_ctrl) v(code0) v(code5) v(vdd)
* Solve the clocked transient on Sparse 1.3, because KLU took over 15 minutes for it
* with the drawn DAC, while Sparse finds the operating point at typical quickly.
option sparse
tran 1n 4u 0 5n
let supply = v(vdd)
meas tran vsupply find supply at=4u

* check the codes that each window holds
meas tran code0_low find v(code0) at=2.4u
meas tran code5_low find v(code5) at=2.4u
meas tran code0_high find v(code0) at=3.9u
meas tran code5_high find v(code5) at=3.9u
let code_errors = 0
if code0_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if code5_low > 0.5*vsupply
  let code_errors = code_errors + 1
end
if code0_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
if code5_high < 0.5*vsupply
  let code_errors = code_errors + 1
end
echo "window_code_errors = $&code_errors"

* average each window over 25 clock periods
meas tran supply_0 avg i(vdd) from=2.0u to=2.5u
meas tran reference_0 avg i(vrefh) from=2.0u to=2.5u
meas tran gate_0 avg i(vgb) from=2.0u to=2.5u
meas tran ctrl_0 avg i(vsense_ctrl) from=2.0u to=2.5u
meas tran supply_63 avg i(vdd) from=3.5u to=4.0u
meas tran reference_63 avg i(vrefh) from=3.5u to=4.0u
meas tran gate_63 avg i(vgb) from=3.5u to=4.0u
meas tran ctrl_63 avg i(vsense_ctrl) from=3.5u to=4.0u

let vdd_mw_0 = -vsupply*supply_0*1e3
let string_mw_0 = -vsupply*reference_0*1e3
let vgb_uw_0 = vsupply*abs(gate_0)*1e6
let ctrl_uw_0 = vsupply*ctrl_0*1e6
let total_mw_0 = vdd_mw_0 + string_mw_0 + vgb_uw_0/1e3
let vdd_mw_63 = -vsupply*supply_63*1e3
let string_mw_63 = -vsupply*reference_63*1e3
let vgb_uw_63 = vsupply*abs(gate_63)*1e6
let ctrl_uw_63 = vsupply*ctrl_63*1e6
let total_mw_63 = vdd_mw_63 + string_mw_63 + vgb_uw_63/1e3
echo "vdd_code0_mw = $&vdd_mw_0"
echo "string_code0_mw = $&string_mw_0"
echo "vgb_code0_uw = $&vgb_uw_0"
echo "ctrl_code0_uw = $&ctrl_uw_0"
echo "total_code0_mw = $&total_mw_0"
echo "vdd_code63_mw = $&vdd_mw_63"
echo "string_code63_mw = $&string_mw_63"
echo "vgb_code63_uw = $&vgb_uw_63"
echo "ctrl_code63_uw = $&ctrl_uw_63"
echo "total_code63_mw = $&total_mw_63"

* mean of the two settled codes, the controller's current inside I(VDD)
* The total is left out when a window holds the wrong code, so the row cannot pass on it.
let total = (total_mw_0 + total_mw_63)/2
if code_errors = 0
  echo "total_mw = $&total"
end
rusage
.endc
.end
