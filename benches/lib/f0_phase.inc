* lp's 90-degree point, which the tau_b sweep (benches/taub_sweep.py) alone reads, as its first-order terms assume: f0
* where the lp phase has turned 90 degrees from its 10 Hz value, q as lp's gain there over its 1 kHz gain. The sign-off
* benches read f0 at bp's peak instead (f0q.inc).
let h = i(vsense)/1u
let hdb = db(h)
let hph = 57.29578*cph(h)
meas ac gain1k find hdb at=1e3
meas ac phase1k find hph at=1e3
meas ac phase10 find hph at=10
let target = phase10 - 90
meas ac f0 when hph=target
meas ac gainf0 find hdb at=f0
let q = 10^((gainf0 - gain1k)/20)
let f0_khz = f0/1e3
