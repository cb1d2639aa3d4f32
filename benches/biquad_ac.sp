* biquad AC response, iin to lp and bp at the nominal trim code
.include cells/ota.spice
.include cells/integrator.spice
.include cells/core.spice
.include cells/biquad.spice
.include benches/lib/ac_circuit.inc

.control
op
let lp_dc = i(vsense)*1e9
set lp_dc = "$&lp_dc"
ac dec 100 10 10Meg
.include benches/lib/f0q.inc
.include benches/lib/stopband.inc
.include benches/lib/bpcentre.inc
wrdata lp_response.txt hdb hph hbp
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "lp_gain_db = $&gain1k"
echo "lp_phase_deg = $&phase1k"
echo "lp_dc_na = $lp_dc"
echo "stopband_db = $&stopband_db"
echo "bp_centre_khz = $&bp_centre_khz"
echo "bp_offset_pct = $&bp_offset_pct"
.endc
.end
