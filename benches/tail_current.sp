* op-amp tail currents and DAC reference at code 7, at the run's supply and at 1.2 V
.include cells/ota.spice
.include cells/integrator.spice
.include cells/core.spice

* stimulus
vsup vdd 0 pwl(0 0 10u {vdd})

* the biquad top, wired as cells/biquad.spice, with 0 V senses on the DAC reference and both op-amp tails
xbias vdd 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd 0 vcm_ref vcm vcm ib_buf vcm_buffer
vdac ib_dac dac_in 0
xdac vdd 0 trim0 trim1 trim2 trim3 dac_in tail1 tail2 trim_dac
vtail1 tail1_core tail1 0
vtail2 tail2_core tail2 0
xcore vdd 0 vcm vcm_ref iin lp bp tail1_core tail2_core ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 core

.include benches/lib/code7.inc

* load
.include benches/lib/ports.inc

.control
* Take the currents from the end of a transient from power-up, because a failed .op falls back to a
* transient silently. At slow the bypass timer reaches vdd only near 400 us and nudges vbp on the way.
tran 0.5u 600u 0 1u uic
let last = length(time) - 1
let early = floor(last*0.9)
let tail1_na = i(vtail1)[last]*1e9
let tail2_na = i(vtail2)[last]*1e9
let ib_dac_na = i(vdac)[last]*1e9
let moving = abs(i(vtail1)[last] - i(vtail1)[early])/abs(i(vtail1)[last])*100
echo "tail1_na = $&tail1_na"
echo "tail2_na = $&tail2_na"
echo "ib_dac_na = $&ib_dac_na"
if moving > 0.01
  echo "Error: tail1 still moves by $&moving % over the last 60 us"
end
setplot const
let tail1_supply = tran1.tail1_na
let tail2_supply = tran1.tail2_na
let ib_dac_supply = tran1.ib_dac_na

* the same die at 1.2 V
alterparam vdd=1.2
reset
tran 0.5u 600u 0 1u uic
let last = length(time) - 1
let early = floor(last*0.9)
let tail1_nominal = i(vtail1)[last]*1e9
let tail2_nominal = i(vtail2)[last]*1e9
let ib_dac_nominal = i(vdac)[last]*1e9
let moving = abs(i(vtail1)[last] - i(vtail1)[early])/abs(i(vtail1)[last])*100
if moving > 0.01
  echo "Error: tail1 at 1.2 V still moves by $&moving % over the last 60 us"
end

* measure
let drift1 = abs(const.tail1_supply/tail1_nominal - 1)*100
let drift2 = abs(const.tail2_supply/tail2_nominal - 1)*100
let tail_drift_pct = drift1
if drift2 > drift1
  let tail_drift_pct = drift2
end
let ib_dac_drift_pct = abs(const.ib_dac_supply/ib_dac_nominal - 1)*100
echo "tail1_1v2_na = $&tail1_nominal"
echo "tail2_1v2_na = $&tail2_nominal"
echo "ib_dac_1v2_na = $&ib_dac_nominal"
echo "tail_drift_pct = $&tail_drift_pct"
echo "ib_dac_drift_pct = $&ib_dac_drift_pct"
.endc
.end
