* supply current by block, schematic cells, no input
.include cells/ota.spice
.include cells/ota_dual.spice
.include cells/opamp.spice

* supplies: one source a block, all on the same 10 us ramp
.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias vdd vdd_bias 0
vbuf vdd vdd_buf 0
vdac vdd vdd_dac 0
vgmr vdd vdd_gmr 0
vgma vdd vdd_gma 0
vgmb vdd vdd_gmb 0
vota1 vdd vdd_ota1 0
vota2 vdd vdd_ota2 0
vop1 vdd vdd_op1 0
vop2 vdd vdd_op2 0

* the biquad top, wired as cells/biquad.spice, with the core as cells/core.spice and cells/integrator.spice
xbias vdd_bias 0 vcm_ref ib_gmr ib_gma ib_gmb ib_ota1 ib_ota2 ib_op1 ib_op2 ib_dac ib_buf bias
xbuf vdd_buf 0 vcm_ref vcm vcm ib_buf vcm_buffer
.include benches/lib/code7.inc
xdac vdd_dac 0 trim0 trim1 trim2 trim3 ib_dac tail1 tail2 trim_dac
xgmr vdd_gmr 0 vcm iin iin ib_gmr ota
xgmb vdd_gmb 0 vcm bp_node iin ib_gmb ota
xop1 vdd_op1 0 iin vcm vo1 ib_op1 tail1 opamp
xota1 vdd_ota1 0 vo1 vcm_ref bp_node bp ib_ota1 ota_dual
xgma vdd_gma 0 vcm bp_node bp_node ib_gma ota
xop2 vdd_op2 0 vcm bp_node vo2 ib_op2 tail2 opamp
xota2 vdd_ota2 0 vo2 vcm_ref iin lp ib_ota2 ota_dual

* source impedance and next-stage loads on their own supply
.include benches/lib/ports.inc

* measure: take each current from the settled transient, because a failed .op falls back to a transient silently
.control
tran 0.5u 300u
meas tran idd_bias avg i(vbias) from=250u to=300u
let bias_ua = idd_bias*1e6
echo "idd_bias_ua = $&bias_ua"
meas tran idd_buf avg i(vbuf) from=250u to=300u
let buf_ua = idd_buf*1e6
echo "idd_buf_ua = $&buf_ua"
meas tran idd_dac avg i(vdac) from=250u to=300u
let dac_ua = idd_dac*1e6
echo "idd_dac_ua = $&dac_ua"
meas tran idd_gmr avg i(vgmr) from=250u to=300u
let gmr_ua = idd_gmr*1e6
echo "idd_gmr_ua = $&gmr_ua"
meas tran idd_gma avg i(vgma) from=250u to=300u
let gma_ua = idd_gma*1e6
echo "idd_gma_ua = $&gma_ua"
meas tran idd_gmb avg i(vgmb) from=250u to=300u
let gmb_ua = idd_gmb*1e6
echo "idd_gmb_ua = $&gmb_ua"
meas tran idd_ota1 avg i(vota1) from=250u to=300u
let ota1_ua = idd_ota1*1e6
echo "idd_ota1_ua = $&ota1_ua"
meas tran idd_ota2 avg i(vota2) from=250u to=300u
let ota2_ua = idd_ota2*1e6
echo "idd_ota2_ua = $&ota2_ua"
meas tran idd_op1 avg i(vop1) from=250u to=300u
let op1_ua = idd_op1*1e6
echo "idd_op1_ua = $&op1_ua"
meas tran idd_op2 avg i(vop2) from=250u to=300u
let op2_ua = idd_op2*1e6
echo "idd_op2_ua = $&op2_ua"
meas tran idd avg i(vdd) from=250u to=300u
let idd_ua = abs(idd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
