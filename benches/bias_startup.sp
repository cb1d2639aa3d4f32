* bias start-up in the complete biquad, 10 us and 1 ms supply ramps
.include cells/ota.spice
.include cells/integrator.spice
.include cells/core.spice

* stimulus
.param ramp=10u
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* the biquad top, wired as cells/biquad.spice, with 0 V senses on the DAC reference, both op-amp tails and the core supply
xbias vdd 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd 0 vcm_ref vcm vcm ib_buf vcm_buffer
vdac ib_dac dac_in 0
xdac vdd 0 trim0 trim1 trim2 trim3 dac_in tail1 tail2 trim_dac
vtail1 tail1_core tail1 0
vtail2 tail2_core tail2 0
vcore vdd vdd_core 0
xcore vdd_core 0 vcm vcm_ref iin lp bp tail1_core tail2_core ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 core

.include benches/lib/code7.inc

* source impedance and next-stage loads on their own settled supply, no signal
.include benches/lib/ports.inc

.control
set wr_singlescale
set wr_vecnames
* Run well past the ramp so the last sample is the final value.
tran 0.1u 500u 0 0.2u uic
wrdata ramp_fast.txt i(vtail1) i(vtail2) i(vcore) i(vdac) v(vcm)
let last = length(time) - 1
let idd_ua = -i(vsup)[last]*1e6
let ib_dac_ua = i(vdac)[last]*1e6
let tail1_ua = -i(vtail1)[last]*1e6
let vcm_v = v(vcm)[last]
echo "idd_ua = $&idd_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "tail1_ua = $&tail1_ua"
echo "vcm_v = $&vcm_v"

* The same instance takes the slow ramp, so a mismatch run compares one die with itself.
alterparam ramp=1m
reset
tran 0.2u 1.5m 0 0.5u uic
wrdata ramp_slow.txt i(vtail1) i(vtail2) i(vcore) i(vdac) v(vcm)
.endc
.end
