fp_dac static transfer over all 64 codes

* feed supply and references
Vdd vdd 0 {vdd}
Vrefh refh_src 0 0.30
Rrefh refh_src vrefh 100
Vrefl refl_src 0 0.10
Rrefl refl_src vrefl 100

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

Xdac vdd 0 vrefh vrefl d0 d1 d2 d3 d4 d5 out fp_dac

* load with the buffer input gate
Cload out 0 50f

.option num_threads=1

.control
* read the logic level and the string current
op
let supply = v(vdd)
let current = abs(i(vrefh))
* keep the sweep vectors in the constants plot, because every op opens a new plot
set first = $curplot
setplot const
let high = {$first}.supply
let string_uw = high * {$first}.current * 1e6

* step through all codes, keeping each level for the post script
shell rm -f dac_levels.txt
let level = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let drive = value * high
    alter vd$&bit dc = $&drive
    let bit = bit + 1
  end
  op
  let sample = v(out)
  set point = $curplot
  setplot const
  let level[code] = {$point}.sample
  let value = level[code]
  echo "$&code $&value" >> dac_levels.txt
  destroy $point
  if code % 16 = 15
    echo "codes up to $&code done"
  end
  let code = code + 1
end

* reduce the sweep
let dac_min_v = level[0]
let dac_max_v = level[63]
let step = level[1,63] - level[0,62]
let dac_monotonic = 0
if vecmin(step) > 0
  let dac_monotonic = 1
end
let dac_reversals = 0
let index = 0
while index < 63
  if step[index] le 0
    let dac_reversals = dac_reversals + 1
  end
  let index = index + 1
end
echo "dac_min_v = $&dac_min_v"
echo "dac_max_v = $&dac_max_v"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_reversals = $&dac_reversals"
echo "string_uw = $&string_uw"
rusage
.endc
.end
