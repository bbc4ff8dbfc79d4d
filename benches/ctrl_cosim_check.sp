fencephase_ctrl gate netlist in d_cosim

.option num_threads=1

* Controller gates under Icarus, behind logic bridges
* Threshold at half supply with no unknown band, so that a clock edge never passes through x.
.subckt ctrl_cosim clk rst_n load update code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code0 code1 code2 code3 code4 code5
ain [clk rst_n load update code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [d_clk d_rst_n d_load d_update d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] logic_in
actrl [d_clk d_rst_n d_load d_update d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ctrl_gates
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code5 code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fencephase_ctrl.vvp"] delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends

* Supply for the read-back threshold
Vsupply vdd 0 {vdd}

* Clock, 20 ns, rising at 10 ns
Vclk clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)

* Reset released between edges at 25 ns
Vrst rst_n 0 PWL(0 0 25n 0 25.1n {vdd})

* Each code is loaded at one edge and made active at the next
Vload load 0 PULSE(0 {vdd} 40n 100p 100p 19.9n 40n)
Vupdate update 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)

* Codes 1, 2, 4, 8, 16, 32 and 63 on CODE_IN, one every 40 ns from 40 ns
Vcode_in0 code_in0 0 PWL(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 280n 0 280.1n {vdd})
Vcode_in1 code_in1 0 PWL(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 280n 0 280.1n {vdd})
Vcode_in2 code_in2 0 PWL(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 280n 0 280.1n {vdd})
Vcode_in3 code_in3 0 PWL(0 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd})
Vcode_in4 code_in4 0 PWL(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd})
Vcode_in5 code_in5 0 PWL(0 0 240n 0 240.1n {vdd})

Xctrl clk rst_n load update code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ code0 code1 code2 code3 code4 code5 ctrl_cosim

* Light load on each CODE output
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f

.control
save clk vdd code0 code1 code2 code3 code4 code5
tran 10p 330n

* Read CODE 8 ns after each update edge at 70 + 40 k ns
let half = v(vdd)[0] / 2
let step = 0
while step < 7
  let t = 78e-9 + 40e-9 * step
  meas tran bit0 find v(code0) at=$&t
  meas tran bit1 find v(code1) at=$&t
  meas tran bit2 find v(code2) at=$&t
  meas tran bit3 find v(code3) at=$&t
  meas tran bit4 find v(code4) at=$&t
  meas tran bit5 find v(code5) at=$&t
  let n = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
  echo "code_after_update = $&n"
  let step = step + 1
end
.endc
.end
