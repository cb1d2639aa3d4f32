* least lp attenuation from ten times f0 to 10 MHz, against the 1 kHz gain; takes hdb, gain1k and f0 from f0q.inc
let stop_from = 10*f0
meas ac stop_peak max hdb from=$&stop_from to=10e6
let stopband_db = gain1k - stop_peak
