* trim DAC code sweep
.include cells/trim_dac.spice
.option reltol=1e-4 method=gear

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ref 0.25u

* trim pins through 1 kohm
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 {vdd}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k

* load: the input-pair sources, held at 0.4 V
Vtail tail 0 0.4
Vs1 tail tail1 0
Vs2 tail tail2 0

xdac vdd 0 trim0 trim1 trim2 trim3 ref tail1 tail2 trim_dac

.control
* supply value for the trim levels
op
let level = v(vdd)
set high = "$&level"
setplot const
let level = $high
let tail1_na = vector(16)
let tail2_na = vector(16)
let settle_na = vector(16)

* code sweep
let code = 0
while code < 16
  let rest = code
  let v0 = (rest - 2*floor(rest/2))*level
  let rest = floor(rest/2)
  let v1 = (rest - 2*floor(rest/2))*level
  let rest = floor(rest/2)
  let v2 = (rest - 2*floor(rest/2))*level
  let v3 = floor(rest/2)*level
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  tran 1u 200u
  let last = length(i(vs1)) - 1
  let const.tail1_na[const.code] = i(vs1)[last]*1e9
  let const.tail2_na[const.code] = i(vs2)[last]*1e9
  let const.settle_na[const.code] = abs(i(vs1)[last] - i(vs1)[floor(last*3/4)])*1e9
  setplot const
  destroy all
  let code = code + 1
end

* measure
* Read each code at the end of its transient. A code whose last quarter still moves voids the run
* through an Error line, since a failed operating point runs on silently as a transient.
let code = 0
while code < 16
  let value = tail1_na[code]
  set n = "$&code"
  echo "tail1_code_{$n}_na = $&value"
  if settle_na[code] > 0.01
    echo "Error: code $&code not settled"
  end
  let code = code + 1
end
let lsb = (tail1_na[15] - tail1_na[0])/15
let steps = tail1_na[1,15] - tail1_na[0,14]
let step_min = vecmin(steps)/lsb
let dnl = vecmax(abs(steps - lsb))/lsb
let match = abs(tail2_na[7] - tail1_na[7])/tail1_na[7]*100
echo "lsb_na = $&lsb"
echo "step_min_lsb = $&step_min"
echo "dnl_max_lsb = $&dnl"
echo "tail_match_pct = $&match"
.endc
.end
