fp_buffer alone, closed-loop supply rejection and gain

* feed the supply with 1 V of ripple
Vdd vdd 0 dc {vdd} ac 1

* draw IBIAS through a kit nMOS mirror
Iref vdd nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* hold the input at 0.2 V through the DAC output resistance
Vin vin 0 dc 0.2 ac 0
Rdac vin inp 7k

* load the output with the filter resistor and capacitor
Xbuf vdd 0 ibias inp out fp_buffer
XRf out ctl 0 rhigh w=1e-6 l=21e-6 m=1 b=0
XCf0 ctl 0 cap_cmim w=22.4e-6 l=22.4e-6 m=1
XCf1 ctl 0 cap_cmim w=22.4e-6 l=22.4e-6 m=1
XCf2 ctl 0 cap_cmim w=22.4e-6 l=22.4e-6 m=1
XCf3 ctl 0 cap_cmim w=22.4e-6 l=22.4e-6 m=1

.option num_threads=1

.control
* take the supply ripple at the output at 1 MHz
ac lin 1 1meg 1meg
let buffer_psrr_1mhz_db = -db(v(out))
echo "buffer_psrr_1mhz_db = $&buffer_psrr_1mhz_db"

* take the closed-loop gain from the input source at 1 Hz
alter @vdd[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 1 1
let buffer_gain = mag(v(out))
echo "buffer_gain = $&buffer_gain"
.endc
.end
