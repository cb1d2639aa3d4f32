* bp centre as the geometric mean of the -3 dB edges around the bp peak; takes hbp in dB and f0 from f0q.inc
meas ac bp_peak max hbp
let edge = bp_peak - 3.0103
meas ac bp_low when hbp=edge rise=1
meas ac bp_high when hbp=edge fall=last
let bp_centre = sqrt(bp_low*bp_high)
let bp_centre_khz = bp_centre/1e3
let bp_offset_pct = 100*abs(bp_centre - f0)/f0
