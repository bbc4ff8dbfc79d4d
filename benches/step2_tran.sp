fencephase2 phase-word steps through the controller gates
* The step bench's tolerances and 5 ns step limit, which carry the supply ramp past a
* timestep failure at VREFH.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 klu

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

* controller inputs, changed between clock edges
* Each state holds 2.6 us, so that a settling of 2 us still leaves the 0.5 us hold
* window of the reduction behind it. The clock runs in bursts of three edges around
* each load and update to keep the run short.
Vclk clk_drive 0 pwl(0 0
+ 3010n 0 3010.1n {vdd} 3020n {vdd} 3020.1n 0
+ 3030n 0 3030.1n {vdd} 3040n {vdd} 3040.1n 0
+ 3050n 0 3050.1n {vdd} 3060n {vdd} 3060.1n 0
+ 5610n 0 5610.1n {vdd} 5620n {vdd} 5620.1n 0
+ 5630n 0 5630.1n {vdd} 5640n {vdd} 5640.1n 0
+ 5650n 0 5650.1n {vdd} 5660n {vdd} 5660.1n 0
+ 8210n 0 8210.1n {vdd} 8220n {vdd} 8220.1n 0
+ 8230n 0 8230.1n {vdd} 8240n {vdd} 8240.1n 0
+ 8250n 0 8250.1n {vdd} 8260n {vdd} 8260.1n 0
+ 10810n 0 10810.1n {vdd} 10820n {vdd} 10820.1n 0
+ 10830n 0 10830.1n {vdd} 10840n {vdd} 10840.1n 0
+ 10850n 0 10850.1n {vdd} 10860n {vdd} 10860.1n 0)
Vrst rst_n_drive 0 pwl(0 0 1.5u 0 1.5001u {vdd})
Vload load_drive 0 pwl(0 0
+ 3.0u 0 3.0001u {vdd} 3.02u {vdd} 3.0201u 0
+ 5.6u 0 5.6001u {vdd} 5.62u {vdd} 5.6201u 0
+ 8.2u 0 8.2001u {vdd} 8.22u {vdd} 8.2201u 0
+ 10.8u 0 10.8001u {vdd} 10.82u {vdd} 10.8201u 0)
Vupdate update_drive 0 pwl(0 0
+ 3.02u 0 3.0201u {vdd} 3.04u {vdd} 3.0401u 0
+ 5.62u 0 5.6201u {vdd} 5.64u {vdd} 5.6401u 0
+ 8.22u 0 8.2201u {vdd} 8.24u {vdd} 8.2401u 0
+ 10.82u 0 10.8201u {vdd} 10.84u {vdd} 10.8401u 0)

* phase words 126, 0, 95, 127 from 3.0, 5.6, 8.2 and 10.8 us, 0 from reset before them
Vphase_in0 phase_in0_drive 0 pwl(0 0 8.2u 0 8.2001u {vdd})
Vphase_in1 phase_in1_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 8.2u 0 8.2001u {vdd})
Vphase_in2 phase_in2_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 8.2u 0 8.2001u {vdd})
Vphase_in3 phase_in3_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 8.2u 0 8.2001u {vdd})
Vphase_in4 phase_in4_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 8.2u 0 8.2001u {vdd})
Vphase_in5 phase_in5_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 10.8u 0 10.8001u {vdd})
Vphase_in6 phase_in6_drive 0 pwl(0 0 3.0u 0 3.0001u {vdd} 5.6u {vdd} 5.6001u 0 8.2u 0 8.2001u {vdd})

* controller inputs through 1 kohm from 100 ps edges, as a logic driver gives them
Rdrive_clk clk_drive clk 1k
Rdrive_rst_n rst_n_drive rst_n 1k
Rdrive_load load_drive load 1k
Rdrive_update update_drive update 1k
Rdrive_phase_in0 phase_in0_drive phase_in0 1k
Rdrive_phase_in1 phase_in1_drive phase_in1 1k
Rdrive_phase_in2 phase_in2_drive phase_in2 1k
Rdrive_phase_in3 phase_in3_drive phase_in3 1k
Rdrive_phase_in4 phase_in4_drive phase_in4 1k
Rdrive_phase_in5 phase_in5_drive phase_in5 1k
Rdrive_phase_in6 phase_in6_drive phase_in6 1k

* controller gates on the shared rail
Xctrl clk rst_n phase_in0 phase_in1 phase_in2 phase_in3 phase_in4 phase_in5 phase_in6 load update
+ codea0 codea1 codea2 codea3 codea4 codea5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 vdd 0 fencephase2_ctrl

* both stages connected, rf ports terminated
Rport1 rfin 0 50
Rport2 rfout 0 50
Xdut rfin rfout vdd 0 codea0 codea1 codea2 codea3 codea4 codea5 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5
+ vrefh vrefl vgb ibiasa ibiasb fencephase2

.control
* the controller acting from the supply ramp on
* codea0 and codeb0 between them change at every update, which dates each step.
save v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb) v(codea0) v(codeb0)
tran 10n 13.4u 0 5n
wrdata step2_tran.dat v(xdut.xstagea.vctla) v(xdut.xstagea.vctlb) v(xdut.xstageb.vctla) v(xdut.xstageb.vctlb) v(codea0) v(codeb0)
rusage
.endc
.end
