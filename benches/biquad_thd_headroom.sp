* biquad THD at lp, 5 kHz input current of 1.41 uA peak, 3 dB over full scale
.include cells/ota.spice
.include cells/integrator.spice
.include cells/core.spice
.include cells/biquad.spice
.include benches/lib/ac_circuit.inc

* stimulus: a 5 kHz, 1.41 uA peak sine on top of the AC source
isine 0 iin dc 0 sin(0 1.41u 5k)

.control
let fsig = 5e3
tran 0.2u 400u 200u 0.2u
let sig = i(vsense)
.include benches/lib/thd.inc
let peak_ua = amplitude*1e6
echo "thd_pct = $&thd_pct"
echo "lp_peak_ua = $&peak_ua"
.endc
.end
