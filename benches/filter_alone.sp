fp_filter alone, code step into both varactor control nodes
.option num_threads=1

* step 0.3 V to 0.9 V at 100 ns, 1 ns edge, through the buffer's output resistance
Vstep step 0 pwl(0 0.3 100n 0.3 101n 0.9)
Rbuf step in 1k

* filter under test, each output loaded by a varactor control node
Xfilter in outa outb 0 fp_filter
XCa outa 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCb outb 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.control
save v(outa) v(outb)
tran 1n 6u

* settle to 1.8 % of the step (four time constants), later output of the two
meas tran final_a find v(outa) at=5.9u
meas tran final_b find v(outb) at=5.9u
let band = 0.018 * 0.6
let low_a = final_a - band
let low_b = final_b - band
meas tran cross_a when v(outa)=$&low_a cross=last
meas tran cross_b when v(outb)=$&low_b cross=last
let filter_settle_us = (max(cross_a, cross_b) - 100n) * 1e6
echo "filter_settle_us = $&filter_settle_us"

* time constant from the 63 % point, slower output
let mark = 0.3 + 0.632 * 0.6
meas tran tau63_a when v(outa)=$&mark rise=1
meas tran tau63_b when v(outb)=$&mark rise=1
let filter_tau_us = (max(tau63_a, tau63_b) - 100n) * 1e6
echo "filter_tau_us = $&filter_tau_us"
.endc
.end
