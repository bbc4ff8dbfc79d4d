fp_buffer and fp_filter supply rejection at mid code

* feed the supply with 1 V of ripple, bias and references
Vdd vdd 0 dc {vdd} ac 1
Ibias ibias 0 10u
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
.endc
.end
