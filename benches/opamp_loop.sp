* op-amp at unity gain, loaded by the OTA input it drives
.include cells/opamp.spice
.include cells/ota_dual.spice

* supply, bias and tails from the IP's own cells
.include benches/lib/bias_dac.inc

* follower, probe between the output and the inverting input
xop vdd 0 vcm pb pa ib_op1 tail1 opamp
vi pa pb dc 0 ac 1
ii 0 pb dc 0 ac 0

* load: the integrator's output OTA, each output held by a resistor-connected OTA
.include cells/ota.spice
xota vdd 0 pa vcm_ref outa outb ib_ota1 ota_dual
xgma vdd 0 vcm outa outa ib_gma ota
xgmb vdd 0 vcm outb outb ib_gmb ota

* the second op-amp and its OTA on their own tail and bias, as a follower
xop2 vdd 0 vcm op2 op2 ib_op2 tail2 opamp
xota2 vdd 0 op2 vcm_ref vo vo ib_ota2 ota_dual
xgmr vdd 0 vcm vo vo ib_gmr ota

* estimated wire loads on the inner nets of the drawn cells, as the schematic has none
cw_xop_d1 xop.d1 0 3f
cw_xop_n1 xop.n1 0 5f
cw_xota_da xota.da 0 4f
cw_xota_db xota.db 0 3f
cw_xota_dc xota.dc 0 4f
cw_xota_tail xota.tail 0 3f

.control
ac dec 40 10 10G
let tv = -v(pa)/v(pb)
* the op-amp's own gain, output over its differential input, for tau_b; vcm moves a little with the output here
let inverse = (v(vcm) - v(pb))/v(pa)
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 10G
let tv = ac1.tv
let ti = -i(vi)/(i(vi) + 1)
.include benches/lib/loopgain.inc
meas ac f135 when loop_phase=-135 from=$&crossover
let inverse_re = real(ac1.inverse)
let inverse_im = imag(ac1.inverse)
meas ac low_re find inverse_re at=10
meas ac f0_re find inverse_re at=50e3
meas ac f0_im find inverse_im at=50e3
* 1/A = (1/A0 + s/B)(1 + s tau_b) near f0, so the change of its real part from 10 Hz gives tau_b
let wf0 = 2*pi*50e3
let b_rad = wf0/f0_im
let wb_mrad = 2*pi*f135/1e6
let tau_ns = 1e9*(low_re - f0_re)*b_rad/wf0^2
let gbw_khz = crossover/1e3
echo "pm_deg = $&pm"
echo "wb_mrad = $&wb_mrad"
echo "tau_b_ns = $&tau_ns"
echo "gbw_khz = $&gbw_khz"
.endc
.end
