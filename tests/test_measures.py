import math

import pytest

from spice_cases import run, value

# Ideal RLC biquad in current mode: i(L) = iin / (s^2 LC + s L/R + 1), so w0 = 1/sqrt(LC) and Q = R sqrt(C/L), and
# i(R) = iin s L/R / (s^2 LC + s L/R + 1) is its band-pass.
LOWPASS = """* known low-pass
iin 0 n dc 0 ac 1u
r1 n rb {r}
vsensebp rb 0 0
c1 n 0 {c}
l1 n m 1m
vsense {sense}
.control
ac dec 100 10 1Meg
.include benches/lib/f0q.inc
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "gain1k = $&gain1k"
.endc
.end
"""

# The same biquad at 50 kHz and Q 1 with a real pole at 750 kHz (15 f0) on both outputs: each current is copied into
# 1 ohm parallel to the pole's capacitor, whose voltage drives the sensed current. The 90-degree point of lp is
# measured as the benches once took f0, to show how far it lies from the pole pair.
LATE_POLE = """* known biquad with a real pole at 15 f0
iin 0 n dc 0 ac 1u
r1 n rb {r}
vrb rb 0 0
c1 n 0 {c}
l1 n m 1m
vl m 0 0
fl 0 xl vl 1
rxl xl 0 1
cxl xl 0 {cp}
gl yl 0 xl 0 1
vsense yl 0 0
fb 0 xb vrb 1
rxb xb 0 1
cxb xb 0 {cp}
gb yb 0 xb 0 1
vsensebp yb 0 0
.control
ac dec 100 10 {top}
.include benches/lib/f0q.inc
echo "f0_khz = $&f0_khz"
echo "q = $&q"
meas ac phase10 find hph at=10
let target = phase10 - 90
meas ac f90 when hph=target
let f90_khz = f90/1e3
echo "f90_khz = $&f90_khz"
.endc
.end
"""


def lowpass(tmp_path, f0, q, inverting=True):
    c = 1 / ((2 * math.pi * f0) ** 2 * 1e-3)
    sense = "0 m 0" if inverting else "m 0 0"
    log = run(LOWPASS.format(r=q * math.sqrt(1e-3 / c), c=c, sense=sense), tmp_path)
    return value(log, "f0_khz"), value(log, "q"), value(log, "gain1k")


@pytest.mark.parametrize("f0, q", [(50e3, 1.0), (40e3, 2.0), (60e3, 0.7)])
def test_f0_and_q_of_a_known_lowpass(tmp_path, f0, q):
    found_f0, found_q, gain = lowpass(tmp_path, f0, q)
    assert found_f0 == pytest.approx(f0 / 1e3, rel=2e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    assert abs(gain) < 0.05


def test_f0_does_not_depend_on_the_sign_of_the_output(tmp_path):
    assert lowpass(tmp_path, 50e3, 1.0, inverting=False)[0] == pytest.approx(50.0, rel=2e-3)


def late_pole(tmp_path, top="1Meg"):
    c = 1 / ((2 * math.pi * 50e3) ** 2 * 1e-3)
    return run(LATE_POLE.format(r=math.sqrt(1e-3 / c), c=c, cp=1 / (2 * math.pi * 750e3), top=top), tmp_path)


def test_f0_follows_the_pole_pair_where_the_90_degree_point_does_not(tmp_path):
    log = late_pole(tmp_path)
    # the bp peak sits 0.11% below w0 here, from the real pole's own slope; lp's 90-degree point sits 3% below
    assert value(log, "f0_khz") == pytest.approx(49.945, rel=5e-4)
    assert value(log, "q") == pytest.approx(0.9987, rel=2e-3)
    assert value(log, "f90_khz") < 0.975 * 50.0


def test_a_sweep_that_ends_below_the_bp_peak_gives_no_f0(tmp_path):
    with pytest.raises(AssertionError):
        value(late_pole(tmp_path, top="40k"), "f0_khz")


# A sine with known harmonics, sampled over exactly its last period.
DISTORTED = """* known distortion
b1 0 n i = 1u*sin(2*pi*5k*time) + {h2}*sin(2*2*pi*5k*time) + {h3}*sin(3*2*pi*5k*time + 0.3)
r1 n 0 1
.control
let fsig = 5e3
tran 0.2u 400u 200u 0.2u
let sig = v(n)
.include benches/lib/thd.inc
echo "thd_pct = $&thd_pct"
echo "amplitude = $&amplitude"
.endc
.end
"""


@pytest.mark.parametrize("h2, h3, thd", [(0, 10e-9, 1.0), (5e-9, 10e-9, math.hypot(0.5, 1.0)), (20e-9, 0, 2.0)])
def test_thd_of_known_harmonics(tmp_path, h2, h3, thd):
    log = run(DISTORTED.format(h2=h2, h3=h3), tmp_path)
    assert value(log, "thd_pct") == pytest.approx(thd, rel=1e-2)
    assert value(log, "amplitude") == pytest.approx(1e-6, rel=1e-3)


# An integrator of unity crossover 1/(R2 C2) with one more pole at the same frequency: PM = 51.8 degrees.
LOOP = """* known loop
g1 o 0 in 0 1m
c1 o 0 1n
e2 o2 0 o 0 1
r2 o2 pa {r2}
c2 pa 0 1n
vi pa pb dc 0 ac 1
ii 0 pb dc 0 ac 0
rin in pb 1k
cin pb 0 1p
.control
ac dec 50 1k 100Meg
let tv = -v(pa)/v(pb)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1k 100Meg
let tv = ac1.tv
let ti = -i(vi)/(i(vi) + 1)
.include benches/lib/loopgain.inc
echo "pm = $&pm"
.endc
.end
"""


def expected_pm(ratio):
    """Crossover x of 1/(x sqrt(1 + (x ratio)^2)) = 1, then 90 - atan(x ratio) degrees."""
    low, high = 1e-3, 10.0
    for _ in range(100):
        x = (low + high) / 2
        low, high = (x, high) if 1 / (x * math.sqrt(1 + (x * ratio) ** 2)) > 1 else (low, x)
    return 90 - math.degrees(math.atan(x * ratio))


@pytest.mark.parametrize("r2", [1e3, 3e3, 3e4])
def test_phase_margin_of_a_known_loop(tmp_path, r2):
    log = run(LOOP.format(r2=r2), tmp_path)
    assert value(log, "pm") == pytest.approx(expected_pm(r2 / 1e3), abs=0.3)


# The same RLC low-pass, with part of the input fed straight to the sense so that the stopband floors at 20 log(a).
STOPBAND = """* known stopband
iin 0 n dc 0 ac 1u
r1 n rb {r}
vsensebp rb 0 0
c1 n 0 {c}
l1 n m 1m
ifeed 0 m dc 0 ac {a}u
vsense m 0 0
.control
ac dec 100 10 10Meg
.include benches/lib/f0q.inc
.include benches/lib/stopband.inc
echo "stopband_db = $&stopband_db"
.endc
.end
"""


def stopband(tmp_path, a):
    c = 1 / ((2 * math.pi * 50e3) ** 2 * 1e-3)
    return value(run(STOPBAND.format(r=math.sqrt(1e-3 / c), c=c, a=a), tmp_path), "stopband_db")


def expected_stopband(a):
    """Least attenuation of 1/(1 - x^2 + jx) + a from x = 10 to 200 (500 kHz to 10 MHz), against 0 dB."""
    worst = max(abs(1 / complex(1 - x * x, x) + a) for x in [10 * 20 ** (k / 2000) for k in range(2001)])
    return -20 * math.log10(worst)


def test_stopband_of_a_plain_lowpass_is_its_attenuation_at_ten_f0(tmp_path):
    assert stopband(tmp_path, 0) == pytest.approx(10 * math.log10(99 ** 2 + 10 ** 2), abs=0.2)


@pytest.mark.parametrize("a", [0.02, 0.001])
def test_stopband_takes_the_worst_end(tmp_path, a):
    # 0.02 floors the top of the band at 34 dB; 0.001 leaves the worst point at ten times f0
    assert stopband(tmp_path, a) == pytest.approx(expected_stopband(a), abs=0.3)


# Parallel RLC driven by a current: the inductor current is the low-pass of f0 and Q, the resistor current
# a band-pass centred exactly on f0, whose -3 dB edges lie at f0 (sqrt(5) -+ 1)/2 for Q = 1.
BANDPASS = """* known band-pass
iin 0 n dc 0 ac 1u
r1 n p {r}
vsensebp p 0 0
c1 n 0 {c}
l1 n m 1m
vsense m 0 0
.control
ac dec 100 10 10Meg
.include benches/lib/f0q.inc
{override}
{after}
.include benches/lib/bpcentre.inc
echo "bp_centre_khz = $&bp_centre_khz"
echo "bp_low = $&bp_low"
echo "bp_offset_pct = $&bp_offset_pct"
.endc
.end
"""


def bandpass(tmp_path, override="", after=""):
    c = 1 / ((2 * math.pi * 50e3) ** 2 * 1e-3)
    return run(BANDPASS.format(r=math.sqrt(1e-3 / c), c=c, override=override, after=after), tmp_path)


def test_bp_centre_of_a_known_bandpass(tmp_path):
    log = bandpass(tmp_path)
    assert value(log, "bp_centre_khz") == pytest.approx(50.0, rel=2e-3)
    assert value(log, "bp_low") == pytest.approx(50e3 * (math.sqrt(5) - 1) / 2, rel=3e-3)
    assert value(log, "bp_offset_pct") == pytest.approx(0, abs=0.2)


def test_bp_offset_against_another_f0(tmp_path):
    log = bandpass(tmp_path, override="let f0 = 45e3")
    assert value(log, "bp_offset_pct") == pytest.approx(100 * 5 / 45, rel=5e-3)


def test_bp_centre_of_a_response_with_no_low_edge_fails(tmp_path):
    # a low-pass in place of the band-pass peaks at its first point and never rises through its -3 dB level
    log = bandpass(tmp_path, after="let hbp = hdb")
    with pytest.raises(AssertionError):
        value(log, "bp_centre_khz")
