fencephase power at codes 0 and 63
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

* rf ports terminated
Rport1 rfin 0 50
Rport2 rfout 0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
op
let supply = v(vdd)
set vsupply = $&supply

* settled at code 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
tran 10n 3u 0 10n
meas tran supply_0 avg i(vdd) from=2u to=3u
meas tran reference_0 avg i(vrefh) from=2u to=3u
meas tran gate_0 avg i(vgb) from=2u to=3u
let vdd_mw_0 = -$vsupply*supply_0*1e3
let string_mw_0 = -$vsupply*reference_0*1e3
let vgb_uw_0 = $vsupply*abs(gate_0)*1e6
let total_mw_0 = vdd_mw_0 + string_mw_0 + vgb_uw_0/1e3
echo "vdd_code0_mw = $&vdd_mw_0"
echo "string_code0_mw = $&string_mw_0"
echo "vgb_code0_uw = $&vgb_uw_0"
echo "total_code0_mw = $&total_mw_0"
set total0 = $&total_mw_0

* settled at code 63
alter vcode0 dc = $vsupply
alter vcode1 dc = $vsupply
alter vcode2 dc = $vsupply
alter vcode3 dc = $vsupply
alter vcode4 dc = $vsupply
alter vcode5 dc = $vsupply
tran 10n 3u 0 10n
meas tran supply_63 avg i(vdd) from=2u to=3u
meas tran reference_63 avg i(vrefh) from=2u to=3u
meas tran gate_63 avg i(vgb) from=2u to=3u
let vdd_mw_63 = -$vsupply*supply_63*1e3
let string_mw_63 = -$vsupply*reference_63*1e3
let vgb_uw_63 = $vsupply*abs(gate_63)*1e6
let total_mw_63 = vdd_mw_63 + string_mw_63 + vgb_uw_63/1e3
echo "vdd_code63_mw = $&vdd_mw_63"
echo "string_code63_mw = $&string_mw_63"
echo "vgb_code63_uw = $&vgb_uw_63"
echo "total_code63_mw = $&total_mw_63"

* mean of the two settled codes
let total = ($total0 + total_mw_63)/2
echo "total_mw = $&total"
.endc
.end
