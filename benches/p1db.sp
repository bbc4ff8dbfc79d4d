fencephase input compression at 60 GHz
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

* 50 ohm source and load
Vin src 0 dc 0 sin(0 0.2 60e9)
Rsource src rfin 50
Rload rfout 0 50

Xdut rfin rfout vdd 0 code0 code1 code2 code3 code4 code5 vrefh vrefl vgb ibias fencephase

.control
op
let supply = v(vdd)
set vsupply = $&supply
save v(rfout) v(xdut.xloada.gate) v(src) v(xdut.vctla)
setplot const

* search limits in dBm, and the gate step for the gain slope in volts
* A code stops once its bracket is 0.5 dB wide, or 1 dB wide with one end within
* 0.02 dB of the 1 dB point. Either keeps the interpolation error under 0.01 dB.
let lowest = -4
let highest = 8
let narrow = 0.5
let wide = 1
let near = 0.02
let gate_step = 0.02
let gate_bias = 1.00

foreach code 0 32 63
  let level0 = (floor($code/1) - 2*floor($code/2))*$vsupply
  let level1 = (floor($code/2) - 2*floor($code/4))*$vsupply
  let level2 = (floor($code/4) - 2*floor($code/8))*$vsupply
  let level3 = (floor($code/8) - 2*floor($code/16))*$vsupply
  let level4 = (floor($code/16) - 2*floor($code/32))*$vsupply
  let level5 = (floor($code/32) - 2*floor($code/64))*$vsupply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5

  * start from the reference at -10 dBm, then 4 dBm for the gate swing
  let step = 0
  let power = -10
  let below_power = -10
  let below_comp = 0
  let below_last_power = -10
  let below_last_comp = 0
  let above_power = 100
  let above_comp = 0
  let above_last_power = 100
  let above_last_comp = 0
  let searching = 1

  repeat 8
    * run one transient and take the tone gain over whole periods
    set stepname = $&step
    let amplitude = sqrt(0.4*10^(power/10))
    set powervalue = $&power
    alter @vin[sin] = [ 0 $&amplitude 60e9 ]
    tran 0.5p 0.6n 0 0.5p
    let input_power = time*0 + $powervalue
    wrdata p1db_{$code}_{$stepname}.dat v(rfout) v(xdut.xloada.gate) v(src) v(xdut.vctla) input_power

    * fit sine, cosine, offset and drift over the last 18 periods, as p1db_post.py does
    * The basis is made orthogonal first, so each tone term is a plain projection.
    let keep = time ge 3e-10
    let omega = 2*pi*60e9
    let ramp = keep*(time - 3e-10)
    let sine = keep*sin(omega*time)
    let cosine = keep*cos(omega*time)
    let ramp = ramp - keep*mean(ramp*keep)/mean(keep)
    let sine = sine - keep*mean(sine*keep)/mean(keep) - ramp*mean(sine*ramp)/mean(ramp*ramp)
    let cosine = cosine - keep*mean(cosine*keep)/mean(keep) - ramp*mean(cosine*ramp)/mean(ramp*ramp)
    let overlap = mean(cosine*sine)/mean(sine*sine)
    let cosine = cosine - overlap*sine
    let out_cosine = mean(v(rfout)*cosine)/mean(cosine*cosine)
    let out_sine = mean(v(rfout)*sine)/mean(sine*sine) - overlap*out_cosine
    let source_cosine = mean(v(src)*cosine)/mean(cosine*cosine)
    let source_sine = mean(v(src)*sine)/mean(sine*sine) - overlap*source_cosine
    let tone_gain = 20*log10(sqrt(out_sine^2 + out_cosine^2)/sqrt(source_sine^2 + source_cosine^2))
    set gainvalue = $&tone_gain
    destroy all

    * keep the reference gain, then the nearest points either side of 1 dB
    if step eq 0
      let reference = $gainvalue
      let comp = 0
    else
      let comp = reference - $gainvalue
      if comp lt 1
        if power gt below_power
          let below_last_power = below_power
          let below_last_comp = below_comp
          let below_power = power
          let below_comp = comp
        end
      else
        if power lt above_power
          let above_last_power = above_power
          let above_last_comp = above_comp
          let above_power = power
          let above_comp = comp
        end
      end
    end
    echo "code $code step $stepname at $powervalue dBm: compression $&comp dB"

    * choose the next power, or stop
    * A one-sided step extrapolates the chord from the reference, which undershoots the
    * slope, so it lands past the 1 dB point. Later one-sided steps follow log compression.
    let next = power
    if step eq 0
      let next = 4
    else
      if above_power gt 99
        if below_power ge highest
          let searching = 0
        else
          if below_last_power lt lowest
            let slope = below_comp/(below_power + 10)
            if slope lt 0.02
              let slope = 0.02
            end
            let next = below_power + (1 - below_comp)/slope + 0.1
          else
            let slope = (log10(below_comp) - log10(below_last_comp))/(below_power - below_last_power)
            if slope lt 0.01
              let slope = 0.01
            end
            let next = below_power - log10(below_comp)/slope + 0.1
          end
        end
      else
        if below_power lt lowest
          if above_power le lowest
            let searching = 0
          else
            if above_last_power gt 99
              let slope = above_comp/(above_power + 10)
              if slope lt 0.02
                let slope = 0.02
              end
              let next = above_power - (above_comp - 1)/slope - 0.1
            else
              let slope = (log10(above_last_comp) - log10(above_comp))/(above_last_power - above_power)
              if slope lt 0.01
                let slope = 0.01
              end
              let next = above_power - log10(above_comp)/slope - 0.1
            end
          end
        else
          let width = above_power - below_power
          let closest = abs(1 - below_comp)
          if abs(above_comp - 1) lt closest
            let closest = abs(above_comp - 1)
          end
          if width le narrow
            let searching = 0
          end
          if width le wide
            if closest le near
              let searching = 0
            end
          end

          * place the next point just past the far one of the linear and log roots
          * The 1 dB point lies between the two roots where the compression curve
          * bends one way in dB and the other in log dB, as at every code seen so far.
          let linear_root = below_power + (1 - below_comp)*width/(above_comp - below_comp)
          let log_root = linear_root
          if below_comp gt 0
            let log_root = below_power - log10(below_comp)*width/(log10(above_comp) - log10(below_comp))
          end
          let middle = (linear_root + log_root)/2
          let high_root = linear_root
          let low_root = log_root
          if log_root gt linear_root
            let high_root = log_root
            let low_root = linear_root
          end
          if middle - below_power lt above_power - middle
            let next = high_root + 0.05
          else
            let next = low_root - 0.05
          end
          if next gt above_power - 0.02
            let next = above_power - 0.02
          end
          if next lt below_power + 0.02
            let next = below_power + 0.02
          end
        end
      end
    end
    if next gt highest
      let next = highest
    end
    if next lt lowest
      let next = lowest
    end
    if searching eq 0
      break
    end
    let power = next
    let step = step + 1
  end

  * repeat the bracket end nearer 1 dB with the gate 20 mV up, for the gain slope
  * The slope is taken at full drive, because the small-signal slope has another sign
  * at code 63 and would misjudge the distance from the steady state.
  if above_power lt 99
    let slope_power = above_power
    if abs(1 - below_comp) lt abs(above_comp - 1)
      if below_power ge lowest
        let slope_power = below_power
      end
    end
    let shifted = gate_bias + gate_step
    alter vgb dc = $&shifted
    let amplitude = sqrt(0.4*10^(slope_power/10))
    set powervalue = $&slope_power
    alter @vin[sin] = [ 0 $&amplitude 60e9 ]
    tran 0.5p 0.6n 0 0.5p
    let input_power = time*0 + $powervalue
    wrdata p1db_{$code}_shifted.dat v(rfout) v(xdut.xloada.gate) v(src) v(xdut.vctla) input_power
    destroy all
    alter vgb dc = $&gate_bias
  end
  echo "code $code swept"
end
rusage time
rusage
.endc
.end
