* vcm buffer at unity gain, loaded by every gate on vcm in the biquad
.include cells/ota.spice

* supply and code 7
vdd vdd 0 {vdd}
.include benches/lib/code7.inc

* the biquad top, wired as cells/biquad.spice, with the probe between the buffer output and its inverting input
xbias vdd 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd 0 vcm_ref fb vcm ib_buf vcm_buffer
vi vcm fb dc 0 ac 1
ii 0 fb dc 0 ac 0
xdac vdd 0 trim0 trim1 trim2 trim3 ib_dac tail1 tail2 trim_dac
xcore vdd 0 vcm vcm_ref iin lp bp tail1 tail2 ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 core

* source impedance and next-stage loads, no signal
.include benches/lib/ports.inc

.control
ac dec 40 10 10G
let tv = -v(vcm)/v(fb)
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 10G
let tv = ac1.tv
let ti = -i(vi)/(i(vi) + 1)
.include benches/lib/loopgain.inc

let crossover_khz = crossover/1e3
echo "pm_deg = $&pm"
echo "crossover_khz = $&crossover_khz"
.endc
.end
