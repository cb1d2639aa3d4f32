* drawn core inside the biquad, AC response at the nominal trim code
.include cells/ota.spice
.include cells/bias.spice
.include cells/vcm_buffer.spice
.include cells/trim_dac.spice
.include cells/biquad.spice
.include benches/lib/ac_circuit.inc

.control
ac dec 100 10 1Meg
.include benches/lib/f0q.inc
echo "f0_khz = $&f0_khz"
echo "q = $&q"
.endc
.end
