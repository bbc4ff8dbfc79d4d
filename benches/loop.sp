fp_buffer loop gain into the filter and both varactors

* feed supply, bias and references
Vdd vdd 0 {vdd}
* draw IBIAS through a kit nMOS mirror referred to VSS
Iref 0 nref dc 10u
XMref nref nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMbias ibias nref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
Vrefh refh_src 0 dc 0.30 ac 1
Rrefh refh_src vrefh 100
Vrefl refl_src 0 dc 0.10 ac 1
Rrefl refl_src vrefl 100
Vgb vgb 0 1.00

* drive the code bits through 1 kohm
Vd0 b0 0 0
Vd1 b1 0 0
Vd2 b2 0 0
Vd3 b3 0 0
Vd4 b4 0 0
Vd5 b5 0 0
Rd0 b0 d0 1k
Rd1 b1 d1 1k
Rd2 b2 d2 1k
Rd3 b3 d3 1k
Rd4 b4 d4 1k
Rd5 b5 d5 1k

* build the control path with both varactors
Xdac vdd 0 vrefh vrefl d0 d1 d2 d3 d4 d5 inp fp_dac
Xbuf vdd 0 ibias inp out fp_buffer
Xfilter out ctla ctlb 0 fp_filter
Xva rfa ctla vgb 0 fp_varactor
Xvb rfb ctlb vgb 0 fp_varactor

.option num_threads=1

.control
* The divider tap is inside fp_buffer and has no port, so neither Tian's nor
* Middlebrook's probe can be inserted. The loop stays closed at its own DC point,
* both references carry the AC stimulus (it moves every DAC tap alike), and the
* return ratio is taken from the error voltage as T = vfb/(vinp - vfb).

* read the logic level
op
let supply = v(vdd)
set first = $curplot
setplot const
let high = {$first}.supply
* sweep codes 0, 32 and 63
let codes = vector(3)
let codes[1] = 32
let codes[2] = 63
let margin = vector(3)
let crossing = vector(3)
let index = 0
while index < 3
  let rest = codes[index]
  let bit = 0
  while bit < 6
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let drive = value * high
    alter vd$&bit dc = $&drive
    let bit = bit + 1
  end

  ac dec 40 1k 1g
  let loopgain = v(xbuf.fb) / (v(inp) - v(xbuf.fb))
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain) * 180 / pi
  let hertz = real(frequency)

  * find the first 0 dB crossing, interpolated in log frequency
  let found = 0
  let step = 1
  while step < length(gain_db)
    if found = 0
      if gain_db[step] < 0
        let share = gain_db[step - 1] / (gain_db[step - 1] - gain_db[step])
        let ugf = hertz[step - 1] * (hertz[step] / hertz[step - 1]) ^ share
        let phase_ugf = phase_deg[step - 1] + share * (phase_deg[step] - phase_deg[step - 1])
        let found = 1
      end
    end
    let step = step + 1
  end
  if found = 0
    echo "error: loop gain never crosses 0 dB"
    quit 1
  end
  * margin is defined modulo 360, so fold it into (-180, 180]
  let pm = 180 + phase_ugf
  let pm = pm - 360 * floor((pm + 180) / 360)
  if pm le -180
    let pm = pm + 360
  end
  let dc_db = gain_db[0]

  * keep the result in the constants plot
  set point = $curplot
  setplot const
  let margin[index] = {$point}.pm
  let crossing[index] = {$point}.ugf
  let code = codes[index]
  let dc_gain = {$point}.dc_db
  echo "code $&code loop gain at 1 kHz $&dc_gain dB"
  let index = index + 1
end

* report the worst code
let pm_code0_deg = margin[0]
let pm_code32_deg = margin[1]
let pm_code63_deg = margin[2]
let pm_deg = vecmin(margin)
let ugf_mhz = vecmin(crossing) / 1e6
echo "pm_code0_deg = $&pm_code0_deg"
echo "pm_code32_deg = $&pm_code32_deg"
echo "pm_code63_deg = $&pm_code63_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
rusage
.endc
.end
