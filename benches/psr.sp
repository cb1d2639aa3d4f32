* supply rejection: vdd ripple to lp current at the nominal trim code
.include cells/ota.spice
.include cells/integrator.spice
.include cells/core.spice
.include cells/biquad.spice

* stimulus: 1 V of ripple on the IP's own supply, trim pins following it
vdd vdd 0 dc {vdd} ac 1
.include benches/lib/code7.inc

xdut vdd 0 iin lp bp vcm trim0 trim1 trim2 trim3 biquad

* load: source impedance and next-stage OTAs on their own clean supply, no input
.include benches/lib/ports.inc

* probes on the op-amp outputs, named as in the schematic core and as in the extracted one;
* the name that the netlist lacks becomes a dummy node held at 0 V by its probe
rop1s xdut.xcore.xint1.vo 0 1e15
rop1x xdut.xcore.xint1_vo 0 1e15
rop2s xdut.xcore.xint2.vo 0 1e15
rop2x xdut.xcore.xint2_vo 0 1e15

.control
ac dec 50 1k 1Meg

* measure
let lp_ua = 1e6*mag(i(vsense))
wrdata psr_curve.txt lp_ua
meas ac psr_1k find lp_ua at=1e3
meas ac psr_10k find lp_ua at=10e3
meas ac psr_50k find lp_ua at=50e3
meas ac psr_200k find lp_ua at=200e3
meas ac psr_1m find lp_ua at=1e6
meas ac psr_peak max lp_ua from=1e3 to=1e6
let worst = psr_1k
if psr_10k > worst
  let worst = psr_10k
end
if psr_50k > worst
  let worst = psr_50k
end
if psr_200k > worst
  let worst = psr_200k
end
if psr_1m > worst
  let worst = psr_1m
end

* op-amp outputs against the integrator OTAs' reference, as a fraction of the vdd ripple
let op1 = mag(v(xdut.xcore.xint1.vo) + v(xdut.xcore.xint1_vo) - v(xdut.vcm_ref))
let op2 = mag(v(xdut.xcore.xint2.vo) + v(xdut.xcore.xint2_vo) - v(xdut.vcm_ref))
meas ac op1_50k find op1 at=50e3
meas ac op1_1m find op1 at=1e6
meas ac op2_50k find op2 at=50e3
meas ac op2_1m find op2 at=1e6
meas ac op1_worst max op1 from=20e3 to=1e6
meas ac op2_worst max op2 from=20e3 to=1e6

echo "psr_1k_ua_per_v = $&psr_1k"
echo "psr_10k_ua_per_v = $&psr_10k"
echo "psr_50k_ua_per_v = $&psr_50k"
echo "psr_200k_ua_per_v = $&psr_200k"
echo "psr_1m_ua_per_v = $&psr_1m"
echo "psr_ua_per_v = $&worst"
echo "psr_peak_ua_per_v = $&psr_peak"
echo "op1_vcm_ref_50k = $&op1_50k"
echo "op1_vcm_ref_1m = $&op1_1m"
echo "op2_vcm_ref_50k = $&op2_50k"
echo "op2_vcm_ref_1m = $&op2_1m"
echo "op1_vcm_ref_worst = $&op1_worst"
echo "op2_vcm_ref_worst = $&op2_worst"
.endc
.end
