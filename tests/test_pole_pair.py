import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pole_pair  # noqa: E402

BAND = [20e3 * 10 ** (k / 100) for k in range(80)]


def lowpass(f0, q, real_pole=None, gain=1.0):
    """gain / ((1 + s/(Q w0) + s^2/w0^2)(1 + s/wp)) at each frequency of BAND."""
    def h(frequency):
        s = 2j * math.pi * frequency
        w0 = 2 * math.pi * f0
        value = gain / (1 + s / (q * w0) + (s / w0) ** 2)
        return value if real_pole is None else value / (1 + s / (2 * math.pi * real_pole))
    return [(frequency, h(frequency)) for frequency in BAND]


def ninety_degrees(rows):
    """Where lp's phase has turned 90 degrees from its sign, interpolated on the points."""
    turned = [(f, cmath.phase(h / (1 if rows[0][1].real > 0 else -1))) for f, h in rows]
    for (f1, p1), (f2, p2) in zip(turned, turned[1:]):
        if p1 > -math.pi / 2 >= p2:
            return f1 + (f2 - f1) * (-math.pi / 2 - p1) / (p2 - p1)
    raise AssertionError("no 90-degree point in the band")


def test_a_real_pole_at_15_f0_moves_the_90_degree_point_but_not_the_fit():
    rows = lowpass(50e3, 1.0, real_pole=750e3)
    f0, q, pole = pole_pair.fit(rows)
    assert f0 == pytest.approx(50e3, rel=1e-6)
    assert q == pytest.approx(1.0, rel=1e-6)
    assert pole == pytest.approx(750e3, rel=1e-4)
    assert ninety_degrees(rows) < 0.98 * 50e3


@pytest.mark.parametrize("f0, q", [(47e3, 0.9), (53e3, 1.1)])
def test_f0_and_q_of_unequal_filters_in_either_order(f0, q):
    found_f0, found_q, _ = pole_pair.fit(lowpass(f0, q, real_pole=600e3))
    assert found_f0 == pytest.approx(f0, rel=1e-6)
    assert found_q == pytest.approx(q, rel=1e-6)


def test_the_sign_and_the_gain_of_the_output_do_not_move_the_fit():
    assert pole_pair.fit(lowpass(50e3, 1.0, 750e3, gain=-0.5))[:2] == pytest.approx((50e3, 1.0), rel=1e-6)


def test_a_second_order_response_leaves_no_third_pole():
    f0, q, pole = pole_pair.fit(lowpass(47e3, 1.2))
    assert (f0, q) == pytest.approx((47e3, 1.2), rel=1e-6)
    assert pole is None


def test_real_poles_alone_fail():
    with pytest.raises(ValueError):
        pole_pair.fit(lowpass(50e3, 0.3))


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        pole_pair.fit(lowpass(50e3, 1.0)[:5])


def test_the_wrdata_file_is_read(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text(" 2.00000000e+04 -9.95385750e-01  2.21257859e-01 \n 2.5e4 -0.9 0.6\n")
    assert pole_pair.read(path) == [(2e4, complex(-0.99538575, 0.221257859)), (2.5e4, complex(-0.9, 0.6))]


@pytest.mark.parametrize("text", ["2e4 -0.9\n", "2e4 -0.9 abc\n", "2e4 nan 0.1\n", "-2e4 0.5 0.1\n", "2e4 1 2 3\n"])
def test_garbled_lines_fail(tmp_path, text):
    path = tmp_path / "fit.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pole_pair.read(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        pole_pair.read(tmp_path / "none.txt")
