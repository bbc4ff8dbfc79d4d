fencephase full-scale code step through the controller gates
* Looser absolute tolerances and a 5 ns step limit carry the supply ramp past a timestep
* failure at VREFH, at slow_cold and at the ss/bcs cold crossing.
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

* controller inputs, changed between clock edges
* The clock runs in bursts of three edges around each load, to keep the run short.
Vclk clk_drive 0 pwl(0 0
+ 3010n 0 3010.1n {vdd} 3020n {vdd} 3020.1n 0
+ 3030n 0 3030.1n {vdd} 3040n {vdd} 3040.1n 0
+ 3050n 0 3050.1n {vdd} 3060n {vdd} 3060.1n 0
+ 7010n 0 7010.1n {vdd} 7020n {vdd} 7020.1n 0
+ 7030n 0 7030.1n {vdd} 7040n {vdd} 7040.1n 0
+ 7050n 0 7050.1n {vdd} 7060n {vdd} 7060.1n 0
+ 11010n 0 11010.1n {vdd} 11020n {vdd} 11020.1n 0
+ 11030n 0 11030.1n {vdd} 11040n {vdd} 11040.1n 0
+ 11050n 0 11050.1n {vdd} 11060n {vdd} 11060.1n 0
+ 13010n 0 13010.1n {vdd} 13020n {vdd} 13020.1n 0
+ 13030n 0 13030.1n {vdd} 13040n {vdd} 13040.1n 0
+ 13050n 0 13050.1n {vdd} 13060n {vdd} 13060.1n 0
+ 15010n 0 15010.1n {vdd} 15020n {vdd} 15020.1n 0
+ 15030n 0 15030.1n {vdd} 15040n {vdd} 15040.1n 0
+ 15050n 0 15050.1n {vdd} 15060n {vdd} 15060.1n 0
+ 17010n 0 17010.1n {vdd} 17020n {vdd} 17020.1n 0
+ 17030n 0 17030.1n {vdd} 17040n {vdd} 17040.1n 0
+ 17050n 0 17050.1n {vdd} 17060n {vdd} 17060.1n 0
+ 19010n 0 19010.1n {vdd} 19020n {vdd} 19020.1n 0
+ 19030n 0 19030.1n {vdd} 19040n {vdd} 19040.1n 0
+ 19050n 0 19050.1n {vdd} 19060n {vdd} 19060.1n 0
+ 21010n 0 21010.1n {vdd} 21020n {vdd} 21020.1n 0
+ 21030n 0 21030.1n {vdd} 21040n {vdd} 21040.1n 0
+ 21050n 0 21050.1n {vdd} 21060n {vdd} 21060.1n 0)
Vrst rst_n_drive 0 pwl(0 0 1.5u 0 1.5001u {vdd})
Vload load_drive 0 pwl(0 0
+ 3u 0 3.0001u {vdd} 3.02u {vdd} 3.0201u 0
+ 7u 0 7.0001u {vdd} 7.02u {vdd} 7.0201u 0
+ 11u 0 11.0001u {vdd} 11.02u {vdd} 11.0201u 0
+ 13u 0 13.0001u {vdd} 13.02u {vdd} 13.0201u 0
+ 15u 0 15.0001u {vdd} 15.02u {vdd} 15.0201u 0
+ 17u 0 17.0001u {vdd} 17.02u {vdd} 17.0201u 0
+ 19u 0 19.0001u {vdd} 19.02u {vdd} 19.0201u 0
+ 21u 0 21.0001u {vdd} 21.02u {vdd} 21.0201u 0)
Vupdate update_drive 0 pwl(0 0
+ 3.02u 0 3.0201u {vdd} 3.04u {vdd} 3.0401u 0
+ 7.02u 0 7.0201u {vdd} 7.04u {vdd} 7.0401u 0
+ 11.02u 0 11.0201u {vdd} 11.04u {vdd} 11.0401u 0
+ 13.02u 0 13.0201u {vdd} 13.04u {vdd} 13.0401u 0
+ 15.02u 0 15.0201u {vdd} 15.04u {vdd} 15.0401u 0
+ 17.02u 0 17.0201u {vdd} 17.04u {vdd} 17.0401u 0
+ 19.02u 0 19.0201u {vdd} 19.04u {vdd} 19.0401u 0
+ 21.02u 0 21.0201u {vdd} 21.04u {vdd} 21.0401u 0)

* codes 63, 0, then one bit at a time: 1, 2, 4, 8, 16, 32
Vcode_in0 code_in0_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 11u 0 11.0001u {vdd} 13u {vdd} 13.0001u 0)
Vcode_in1 code_in1_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 13u 0 13.0001u {vdd} 15u {vdd} 15.0001u 0)
Vcode_in2 code_in2_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 15u 0 15.0001u {vdd} 17u {vdd} 17.0001u 0)
Vcode_in3 code_in3_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 17u 0 17.0001u {vdd} 19u {vdd} 19.0001u 0)
Vcode_in4 code_in4_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 19u 0 19.0001u {vdd} 21u {vdd} 21.0001u 0)
Vcode_in5 code_in5_drive 0 pwl(0 0 3u 0 3.0001u {vdd} 7u {vdd} 7.0001u 0 21u 0 21.0001u {vdd})

* controller inputs through 1 kohm from 100 ps edges, as a logic driver gives them
Rdrive_clk clk_drive clk 1k
Rdrive_rst_n rst_n_drive rst_n 1k
Rdrive_load load_drive load 1k
Rdrive_update update_drive update 1k
Rdrive_code_in0 code_in0_drive code_in0 1k
Rdrive_code_in1 code_in1_drive code_in1 1k
Rdrive_code_in2 code_in2_drive code_in2 1k
Rdrive_code_in3 code_in3_drive code_in3 1k
Rdrive_code_in4 code_in4_drive code_in4 1k
Rdrive_code_in5 code_in5_drive code_in5 1k

* controller gates on the shared rail
Xctrl clk rst_n code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 load update
+ code0 code1 code2 code3 code4 code5 vdd 0 fencephase_ctrl

* shifter under test, rf ports terminated
Rport1 rfin 0 50
Rport2 rfout 0 50
Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
* the controller acting from the supply ramp on
save v(xdut.vctla) v(xdut.vctlb) v(code0) v(code5)
tran 10n 23u 0 5n
wrdata step_tran.dat v(xdut.vctla) v(xdut.vctlb) v(code0) v(code5)
.endc
.end
