fp_buffer and fp_filter supply rejection at mid code

* feed the supply with 1 V of ripple, bias and references
Vdd vdd 0 dc {vdd} ac 1
* draw IBIAS through a kit nMOS mirror referred to VSS
Iref 0 nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ideal bias with an AC-only shunt, off until the sweep of source resistance
Iideal ibias 0 dc 0
Rshunt ibias shunt 1e12
Cshunt shunt 0 1u
Vrefh refh_src 0 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 0.10
Rrefl refl_src vrefl 100
Vgb vgb 0 1.00

* set code 32 through 1 kohm, the high bit from the rippling logic rail
Rd0 0 d0 1k
Rd1 0 d1 1k
Rd2 0 d2 1k
Rd3 0 d3 1k
Rd4 0 d4 1k
Rd5 vdd d5 1k

* build the control path with both varactors
Xdac vdd 0 vrefh vrefl d0 d1 d2 d3 d4 d5 inp fp_dac
Xbuf vdd 0 ibias inp out fp_buffer
Xfilter out ctla ctlb 0 fp_filter
Xva rfa ctla vgb 0 fp_varactor
Xvb rfb ctlb vgb 0 fp_varactor

.option num_threads=1

.control
* take the ripple at 1 and 10 MHz, the worse control node of the two
ac dec 1 1meg 10meg
let buffer_db = -db(v(out))
let control_db = -db(max(abs(v(ctla)), abs(v(ctlb))))
let psrr_1mhz_db = control_db[0]
let psrr_10mhz_db = control_db[1]
let buffer_psrr_1mhz_db = buffer_db[0]
let buffer_psrr_10mhz_db = buffer_db[1]
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "buffer_psrr_1mhz_db = $&buffer_psrr_1mhz_db"
echo "buffer_psrr_10mhz_db = $&buffer_psrr_10mhz_db"

* read the bench mirror's output resistance
op
let ibias_mirror_rout_kohm = 1e-3 / @n.xmbias.nsg13_lv_nmos[gds]
echo "ibias_mirror_rout_kohm = $&ibias_mirror_rout_kohm"

* sweep the IBIAS source resistance with an ideal 10 uA in place of the mirror
alter iref dc = 0
alter iideal dc = 10u
foreach shunt 10k 30k 100k 300k 1meg
  alter rshunt = $shunt
  ac lin 1 1meg 1meg
  let rejection = -db(v(out))
  echo "buffer_psrr_rout_$shunt = $&rejection"
end
rusage
.endc
.end
