* f0 where bp's magnitude peaks, which is the natural frequency of the pole pair: a real pole at 15 f0 moves the peak
* by 0.1% where it moves lp's 90-degree point by 3%. q is lp's gain at f0 over its gain at 1 kHz.
* Takes the plot of an AC sweep from at most 1 kHz to past the bp peak, with lp through vsense and bp through vsensebp,
* at 100 points a decade: the peak is where the slope of bp in dB falls through zero, interpolated between points,
* which reads a known peak within 0.05% at that density (0.7% at 20 points a decade). The sweep's own operating point
* is the only one: a second sweep would solve it again, and once converged to another state (doc/failures.rst).
let h = i(vsense)/1u
let hdb = db(h)
let hph = 57.29578*cph(h)
let hbp = db(i(vsensebp)/1u)
meas ac gain1k find hdb at=1e3
meas ac phase1k find hph at=1e3
let bp_slope = deriv(hbp)
meas ac f0 when bp_slope=0 fall=1
meas ac gainf0 find hdb at=f0
let q = 10^((gainf0 - gain1k)/20)
let f0_khz = f0/1e3
