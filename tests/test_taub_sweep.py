import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import taub_plot  # noqa: E402
import taub_sweep as sweep  # noqa: E402

W0 = 2 * math.pi * 50e3


def biquad(q=1.0, tau1=0.0, tau2=0.0, a_g1=1.0, a_g2=1.0):
    """Parameters of a biquad at 50 kHz with the given Q; B follows A_G so that w0 stays put."""
    return {"b1": W0 / a_g1, "b2": W0 / a_g2, "tau1": tau1, "tau2": tau2, "a_g1": a_g1, "a_g2": a_g2, "k": 1 / q}


# ideal biquad

@pytest.mark.parametrize("q", [0.7, 1.0, 2.0])
def test_without_tau_the_model_is_the_ideal_biquad(q):
    p = biquad(q)
    assert sweep.omega0(p) == pytest.approx(W0, rel=1e-12)
    assert sweep.ideal_q(p) == pytest.approx(q, rel=1e-12)
    f0, measured_q = sweep.bench_f0_q(p)
    # the 10 Hz start phase and the 1 kHz reference move these by a few parts in 10^4
    assert f0 == pytest.approx(50e3, rel=5e-4)
    assert measured_q == pytest.approx(q, rel=5e-4)
    pole_f0, pole_q = sweep.pole_f0_q(p)
    assert pole_f0 == pytest.approx(50e3, rel=1e-9)
    assert pole_q == pytest.approx(q, rel=1e-9)


def test_q_takes_a_g2_b2_over_a_g1_b1_and_gma_over_gmb():
    p = {"b1": W0, "b2": W0, "tau1": 0.0, "tau2": 0.0, "a_g1": 0.5, "a_g2": 2.0, "k": 0.8}
    assert sweep.ideal_q(p) == pytest.approx(2.5)
    assert sweep.bench_f0_q(p)[1] == pytest.approx(2.5, rel=5e-4)
    assert sweep.ideal_q(p | {"a_g1": 2.0, "a_g2": 0.5}) == pytest.approx(0.625)


# first-order terms

TAU = 1e-9


def shifts(exact, p):
    base = exact(p | {"tau1": 0.0, "tau2": 0.0})
    value = exact(p)
    return value[0] / base[0] - 1, value[1] / base[1] - 1


def test_tau2_lowers_the_bench_f0_and_tau1_leaves_it():
    x = W0 * TAU
    f0_shift, q_shift = shifts(sweep.bench_f0_q, biquad(1.0, tau2=TAU))
    assert f0_shift == pytest.approx(-x / 2, rel=0.02)
    assert q_shift == pytest.approx(1.5 * x, rel=0.02)
    f0_shift, q_shift = shifts(sweep.bench_f0_q, biquad(1.0, tau1=TAU))
    assert abs(f0_shift) < 0.02 * x
    assert q_shift == pytest.approx(x, rel=0.02)


def test_bench_terms_follow_the_exact_response_at_q_2():
    p = biquad(2.0, tau1=TAU, tau2=2 * TAU)
    f0_term, q_term = sweep.first_order(sweep.bench_terms(p))
    # f0: -w0 tau2/(2Q); q: Q w0 (tau1 + tau2) + w0 tau2/(2Q)
    assert f0_term == pytest.approx(-W0 * 2 * TAU / 4)
    assert q_term == pytest.approx(2 * W0 * 3 * TAU + W0 * 2 * TAU / 4)
    f0_shift, q_shift = shifts(sweep.bench_f0_q, p)
    assert f0_shift == pytest.approx(f0_term, rel=0.02)
    assert q_shift == pytest.approx(q_term, rel=0.02)


def test_pole_terms_follow_the_dominant_pole():
    p = biquad(2.0, tau1=2 * TAU, tau2=TAU)
    f0_term, q_term = sweep.first_order(sweep.pole_terms(p))
    # f0: +w0 tau1/(2Q); Q: Q w0 (tau1 + tau2) - w0 tau1/(2Q)
    assert f0_term == pytest.approx(W0 * 2 * TAU / 4)
    assert q_term == pytest.approx(2 * W0 * 3 * TAU - W0 * 2 * TAU / 4)
    f0_shift, q_shift = shifts(sweep.pole_f0_q, p)
    assert f0_shift == pytest.approx(f0_term, rel=0.02)
    assert q_shift == pytest.approx(q_term, rel=0.02)


def test_negative_tau_turns_every_sign():
    f0_shift, q_shift = shifts(sweep.bench_f0_q, biquad(1.0, tau1=-TAU, tau2=-TAU))
    assert f0_shift == pytest.approx(W0 * TAU / 2, rel=0.02)
    assert q_shift == pytest.approx(-2.5 * W0 * TAU, rel=0.02)


def test_thesis_equations_as_printed():
    # A_G1 B1 tau1 = 0.1, A_G2 B2 tau2 = 0.2, gmb/gma = 1
    p = {"b1": 1e6, "b2": 1e6, "tau1": 1e-7, "tau2": 2e-7, "a_g1": 1.0, "a_g2": 1.0, "k": 1.0}
    error_f0, error_q = sweep.thesis_errors(p)
    assert error_f0 == pytest.approx(math.sqrt(0.92) - 1, rel=1e-9)
    assert error_q == pytest.approx(0.7 / math.sqrt(0.92) - 1, rel=1e-9)
    assert sweep.thesis_errors(p | {"tau1": 0.0, "tau2": 0.0}) == (0.0, 0.0)


def test_thesis_errors_read_with_the_opposite_sign_to_the_pole():
    p = biquad(1.0, tau1=TAU, tau2=TAU)
    error_f0, error_q = sweep.thesis_errors(p)
    shift_f0, shift_q = sweep.thesis_shifts(p)
    pole_f0, pole_q = shifts(sweep.pole_f0_q, p)
    assert error_f0 < 0 < shift_f0
    assert error_q < 0 < shift_q
    assert shift_f0 == pytest.approx(pole_f0, rel=0.02)
    assert shift_q == pytest.approx(pole_q, rel=0.02)


def test_first_order_terms_hold_only_at_small_tau():
    p = biquad(1.0)
    f0_limit, q_limit = sweep.holds_up_to(p, sweep.bench_f0_q, lambda scaled: sweep.first_order(sweep.bench_terms(scaled)))
    assert 0.01 < f0_limit < 0.3
    assert 0.01 < q_limit < 0.3


def test_unstable_model_fails():
    with pytest.raises(sweep.SweepError):
        sweep.pole_f0_q(biquad(1.0, tau1=4e-6, tau2=4e-6))


# op-amp fit

def inverse_gain(frequency, bandwidth, tau, a0):
    s = 2j * math.pi * frequency
    return (1 + s * a0 / bandwidth) * (1 + s * tau) / a0


@pytest.mark.parametrize("tau", [40e-9, -70e-9, 5e-9])
def test_fit_gives_b_tau_and_a0(tau):
    bandwidth, a0 = 3.1e5, 1500
    low = inverse_gain(sweep.LOW_HZ, bandwidth, tau, a0)
    fit = inverse_gain(sweep.FIT_HZ, bandwidth, tau, a0)
    found_b, found_tau, found_a0 = sweep.opamp_fit(low.real, fit.real, fit.imag)
    assert found_b == pytest.approx(bandwidth, rel=1e-3)
    assert found_tau == pytest.approx(tau, abs=0.05e-9)
    assert found_a0 == pytest.approx(a0, rel=1e-3)


def test_fit_removes_the_finite_dc_gain():
    # left in, 1/A0 would read tau about B/(A0 w^2) = 2 ns low, far outside the tolerance above
    bandwidth, a0, tau = 3.1e5, 1500, 5e-9
    fit = inverse_gain(sweep.FIT_HZ, bandwidth, tau, a0)
    omega = 2 * math.pi * sweep.FIT_HZ
    uncorrected = -fit.real * bandwidth / omega ** 2
    assert uncorrected == pytest.approx(tau - bandwidth / (a0 * omega ** 2), abs=0.05e-9)
    assert abs(uncorrected - tau) > 1e-9


def test_fit_refuses_a_non_integrator():
    with pytest.raises(sweep.SweepError):
        sweep.opamp_fit(1e-3, 0.02, -1.0)
    with pytest.raises(sweep.SweepError):
        sweep.opamp_fit(0.0, 0.02, 1.0)


# logs

def biquad_log(values):
    return "\n".join(f"taub_biquad load={index} f0={f0} q={q} gain1k=-0.2 peak=0.8" for index, (f0, q) in enumerate(values))


def test_biquad_points_are_read_in_load_order():
    found = sweep.read_biquad(biquad_log([(51277.7, 0.99779), (51152.8, 1.00927)]), 2)
    assert found == {0: (51277.7, 0.99779, -0.2, 0.8), 1: (51152.8, 1.00927, -0.2, 0.8)}


@pytest.mark.parametrize("fault", [
    "taub_biquad load=1 f0= q=1.0 gain1k=-0.2 peak=0.8",
    "taub_biquad load=1 f0=abc q=1.0 gain1k=-0.2 peak=0.8",
    "taub_biquad load=0 f0=5e4 q=1.0 gain1k=-0.2 peak=0.8",
    "meas ac f0 when hph=target failed!",
    "Error: measure  f0  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_garbled_repeated_or_failed_points_fail(fault):
    with pytest.raises(sweep.SweepError):
        sweep.read_biquad(biquad_log([(5e4, 1.0)]) + "\n" + fault, 2)


def test_a_missing_load_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_biquad(biquad_log([(5e4, 1.0)]), 2)


def block_log(count=1, gmr=6.7e-6, skip=""):
    lines = []
    for index in range(count):
        for amp in (1, 2):
            low = inverse_gain(sweep.LOW_HZ, 3.1e5, 40e-9, 1500)
            fit = inverse_gain(sweep.FIT_HZ, 3.1e5, 40e-9, 1500)
            lines.append(f"taub_low load={index} amp={amp} re={low.real:.9g} gm={6.6e-6 * amp:.9g}")
            lines.append(f"taub_fit load={index} amp={amp} re={fit.real:.9g} im={fit.imag:.9g}")
    lines += [f"taub_ota name=gmr g={gmr}", "taub_ota name=gma g=6.7e-6", "taub_ota name=gmb g=8.4e-6"]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip)))


def test_block_figures_give_b_tau_and_the_conductances():
    row = sweep.read_block(block_log(), 1)[0]
    assert row["b1"] == pytest.approx(3.1e5, rel=1e-3)
    assert row["tau2"] == pytest.approx(40e-9, abs=0.05e-9)
    p = sweep.parameters(row | {"load_pf": 0.0})
    assert p["a_g1"] == pytest.approx(6.6 / 6.7)
    assert p["a_g2"] == pytest.approx(13.2 / 6.7)
    assert p["k"] == pytest.approx(8.4 / 6.7)


@pytest.mark.parametrize("skip", ["taub_ota name=gmb", "taub_fit load=0 amp=2", "taub_low load=0 amp=1"])
def test_missing_block_figures_fail(skip):
    with pytest.raises(sweep.SweepError):
        sweep.read_block(block_log(skip=skip), 1)


def test_a_negative_conductance_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_block(block_log(gmr=-6.7e-6), 1)


# clean low-pass

def row(load, gain=-0.2, peak=1.0):
    return {"load_pf": load, "gain1k_db": gain, "peak_db": peak}


def test_the_sweep_stops_at_the_first_unclean_load():
    rows = [row(0), row(1), row(2, peak=7.0), row(4)]
    clean, stop = sweep.clean_part(rows)
    assert [item["load_pf"] for item in clean] == [0, 1]
    assert stop[0] == 2 and "peak" in stop[1]
    clean, stop = sweep.clean_part([row(0), row(1, gain=0.8), row(2, peak=7.0)])
    assert len(clean) == 1 and stop[0] == 1
    assert sweep.clean_part([row(0), row(1)])[1] is None


def test_an_unclean_unloaded_biquad_fails():
    with pytest.raises(sweep.SweepError):
        sweep.clean_part([row(0, peak=9.0), row(1)])


# points files and the record

def exact_rows(q=1.0):
    """Rows whose transistor figures are those of D(s), for loads that move tau from -20 to 100 ns.

    The small-signal model reads f0 2% low at every load, and its q rises by an extra 0.1% for each pF.
    """
    rows = []
    for load, tau in ((0, -20e-9), (1, 0.0), (2, 10e-9), (4, 30e-9), (8, 60e-9), (16, 100e-9)):
        p = biquad(q, tau, tau)
        f0, measured_q = sweep.bench_f0_q(p)
        rows.append({"load_pf": float(load), "f0_hz": f0, "q": measured_q, "gain1k_db": -0.2, "peak_db": 1.0,
                     "b1": p["b1"], "b2": p["b2"], "tau1": tau, "tau2": tau, "a0_1": 1500.0, "a0_2": 1500.0,
                     "gm_o1": 6.7e-6, "gm_o2": 6.7e-6, "gmr": 6.7e-6, "gma": 6.7e-6, "gmb": 6.7e-6 / q,
                     "model_f0_hz": 0.98 * f0, "model_q": measured_q * (1 + 0.001 * load)})
    return rows


def fake_run(folder, corners=("tt",)):
    for corner in corners:
        place = folder / "spec" / "taub" / corner
        place.mkdir(parents=True)
        sweep.write_points(place / sweep.POINTS, exact_rows())
        (place / "header.spice").write_text(f"* {corner}\n.temp 27\n.param vdd=1.2\n")
        cells = ["* core, extracted by Magic", ".subckt core a b", ".ends core", "* bias", ".subckt bias a b", ".ends bias"]
        (place / "cells.spice").write_text("\n".join(cells) + "\n")
    return folder


def test_points_survive_a_round_trip(tmp_path):
    rows = exact_rows()
    sweep.write_points(tmp_path / "points.txt", rows)
    again = sweep.read_points(tmp_path / "points.txt")
    assert [item["tau1"] for item in again] == pytest.approx([item["tau1"] for item in rows])


@pytest.mark.parametrize("damage", ["header", "number", "nan", "fields", "order"])
def test_garbled_points_fail(tmp_path, damage):
    sweep.write_points(tmp_path / "points.txt", exact_rows())
    lines = (tmp_path / "points.txt").read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("tau1", "tau")
    elif damage == "number":
        lines[2] = lines[2].replace(lines[2].split()[1], "x", 1)
    elif damage == "nan":
        lines[2] = " ".join(["nan" if index == 2 else field for index, field in enumerate(lines[2].split())])
    elif damage == "fields":
        lines[3] = lines[3] + " 1"
    else:
        lines[2], lines[3] = lines[3], lines[2]
    (tmp_path / "points.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_points(tmp_path / "points.txt")


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_points(tmp_path / "none.txt")


def test_record_of_exact_rows_shows_no_difference_to_d_of_s(tmp_path):
    text = sweep.record(fake_run(tmp_path), ["tt"], "make taub")
    assert text.startswith("# generated by make taub, core extracted, bias schematic\n")
    assert "corner tt (1.2 V, 27 C)" in text
    assert "Every load up to 16 pF gives a clean low-pass." in text
    shifts = sweep.read_record_text(text, "tt")
    assert len(shifts) == 6
    for item in shifts:
        assert item["df0_tr-exact"] == pytest.approx(0, abs=0.005)
        assert item["dq_tr-exact"] == pytest.approx(0, abs=0.005)
    last = shifts[-1]
    assert last["w0tau"] == pytest.approx(W0 * 100e-9, abs=1e-4)
    rows = exact_rows()
    assert last["df0_model"] == pytest.approx(last["df0_tr"], abs=0.005)
    assert last["df0_tr-model"] == pytest.approx(0, abs=0.005)
    assert last["dq_tr-model"] == pytest.approx(-100 * 0.016 * rows[-1]["q"] / rows[0]["q"], abs=0.005)
    assert "Unloaded, the model's f0 is -2.00% and its q +0.00% off the transistors'." in text
    assert "within 0.00 (f0) and 1.76 (q) percentage points of the model's, against 0.00 and 0.00 for D(s)" in text
    # tau rose by 120 ns: f0 falls, q rises, and the thesis' pole shift of f0 has the other sign
    assert last["df0_tr"] < 0 < last["df0_thesis"]
    assert last["dq_tr"] > 0
    assert last["df0_first"] == pytest.approx(-100 * W0 * 120e-9 / 2, rel=0.1)


def test_record_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.record(fake_run(tmp_path), ["tt", "slow"], "make taub")


def test_record_needs_enough_clean_loads(tmp_path):
    run = fake_run(tmp_path)
    path = run / "spec" / "taub" / "tt" / sweep.POINTS
    rows = sweep.read_points(path)
    rows[2]["peak_db"] = 9.0
    sweep.write_points(path, rows)
    with pytest.raises(sweep.SweepError):
        sweep.record(run, ["tt"], "make taub")


def test_reading_a_record_fails_without_its_parts(tmp_path):
    text = sweep.record(fake_run(tmp_path), ["tt"], "make taub")
    path = tmp_path / "taub.txt"
    path.write_text(text)
    assert len(sweep.read_record(path, "tt")) == 6
    with pytest.raises(sweep.SweepError):
        sweep.read_record(path, "fast")
    with pytest.raises(sweep.SweepError):
        sweep.read_record(tmp_path / "none.txt")
    path.write_text(text.split("\n", 1)[1])
    with pytest.raises(sweep.SweepError):
        sweep.read_record(path)
    path.write_text(re.sub(r"(?m)^( +8 +\S+ +)\S+", r"\1-x.x", text))
    with pytest.raises(sweep.SweepError):
        sweep.read_record(path)


def test_a_points_file_without_the_model_columns_fails(tmp_path):
    rows = exact_rows()
    columns = sweep.COLUMNS[:-2]
    lines = [" ".join(columns)] + [" ".join(f"{row[name]:.9g}" for name in columns) for row in rows]
    (tmp_path / "points.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_points(tmp_path / "points.txt")


@pytest.mark.parametrize("damage", ["no q table", "two f0 tables", "other loads"])
def test_a_record_with_broken_shift_tables_fails(tmp_path, damage):
    text = sweep.record(fake_run(tmp_path), ["tt"], "make taub")
    lines = text.splitlines()
    q_header = next(index for index, line in enumerate(lines) if line.split()[:3] == ["load_pf", "w0tau", "dq_tr"])
    f0_header = next(index for index, line in enumerate(lines) if line.split()[:3] == ["load_pf", "w0tau", "df0_tr"])
    if damage == "no q table":
        lines[q_header] = lines[q_header].replace("dq_tr", "dq_xx", 1)
    elif damage == "two f0 tables":
        lines += ["", lines[f0_header], lines[f0_header + 1], lines[f0_header + 2]]
    else:
        lines[q_header + 2] = re.sub(r"^(\s*)1 ", r"\g<1>3 ", lines[q_header + 2])
    with pytest.raises(sweep.SweepError):
        sweep.read_record_text("\n".join(lines) + "\n", "tt")


# small-signal model

class FakeModel:
    """benches/model.py without ngspice: f0 falls by 100 Hz and q rises by 0.01 for each pF on the op-amps."""

    def __init__(self, fail=None, result=None):
        self.fail, self.result, self.calls = fail, result, []

    def measure(self, folder, header, netlist, vdd):
        self.calls.append(("measure", header, netlist, vdd))
        if self.fail == "measure":
            raise ValueError("ngspice: exit 1")
        return {"measured": True, "balance": {"op1": 0.11, "op2": 0.12}}

    def loaded_opamps(self, folder, header, netlist, vdd, load_farads, balanced, code=7):
        assert balanced == {"op1": 0.11, "op2": 0.12}
        self.calls.append(("loaded", load_farads))
        if self.fail == "loaded" and load_farads > 3e-12:
            raise ValueError("loaded op-amp run: no value for (7, 50000.0, 'op2')")
        return {"op1": {"load": load_farads}, "op2": {"load": load_farads}}

    def with_opamps(self, parameters, opamps):
        return parameters | {"opamps": opamps}

    def phase_f0_q(self, parameters):
        assert parameters["measured"]
        if self.fail == "linear":
            raise ValueError("the small-signal model does not turn through 90 degrees below 10 MHz")
        if self.result:
            return self.result
        picofarads = parameters["opamps"]["op1"]["load"] * 1e12
        return 50e3 - 100 * picofarads, 1.0 + 0.01 * picofarads


def test_model_points_refit_the_op_amps_at_each_load(monkeypatch, tmp_path):
    fake = FakeModel()
    monkeypatch.setattr(sweep, "model", fake)
    found = sweep.model_points(tmp_path, "HEADER", "NETLIST", 1.2, (0, 2, 16))
    assert found == [pytest.approx((50e3, 1.0)), pytest.approx((49.8e3, 1.02)), pytest.approx((48.4e3, 1.16))]
    assert fake.calls[0] == ("measure", "HEADER", "NETLIST", 1.2)
    assert [call for call in fake.calls if call[0] == "measure"] == [fake.calls[0]]
    assert [call[1] for call in fake.calls[1:]] == pytest.approx([0.0, 2e-12, 16e-12])


@pytest.mark.parametrize("fail, result", [("measure", None), ("loaded", None), ("linear", None),
                                          (None, (float("nan"), 1.0)), (None, (50e3, -1.0)), (None, (0.0, 1.0))])
def test_a_failed_model_run_fails(monkeypatch, tmp_path, fail, result):
    monkeypatch.setattr(sweep, "model", FakeModel(fail, result))
    with pytest.raises(sweep.SweepError, match="model"):
        sweep.model_points(tmp_path, "HEADER", "NETLIST", 1.2, (0, 2, 16))


def model_parameters():
    """benches/model.py parameters of the ideal biquad at Q = 1; its OTA and node poles sit far above f0."""
    otas = {name: {"g": 10e-6, "tau": 1e-13} for name in ("gmr", "gma", "gmb", "int1a", "int1b", "int2a", "int2b")}
    opamp = {"b": 2 * math.pi * 50e3, "a0": 1e7, "tau_z": 0.0, "tau_p": 1e-13}
    return {"otas": otas, "hp": {"g": 1e-13, "c": 1e-17}, "bp": {"g": 1e-13, "c": 1e-17}, "ref": {"g": 1e-3, "c": 1e-15},
            "x1": {"g": 0.0, "c": 1e-20}, "x2": {"g": 0.0, "c": 1e-20},
            "codes": {sweep.model.NOMINAL: {"op1": dict(opamp), "op2": dict(opamp)}}, "balance": {"op1": 0.0, "op2": 0.0}}


def test_model_points_of_the_real_equations_are_those_of_d_of_s(monkeypatch, tmp_path):
    # Only the ngspice runs are replaced: each pF adds 25 ns to tau_p of both op-amps, so the model's lp response is
    # that of D(s) with tau1 = tau2, and at 16 pF its phase passes -180 degrees below 500 kHz.
    def loaded_opamps(folder, header, netlist, vdd, load_farads, balanced, code=7):
        opamp = {"b": 2 * math.pi * 50e3, "a0": 1e7, "tau_z": 0.0, "tau_p": 25e-9 * load_farads * 1e12}
        return {"op1": dict(opamp), "op2": dict(opamp)}

    monkeypatch.setattr(sweep.model, "measure", lambda folder, header, netlist, vdd: model_parameters())
    monkeypatch.setattr(sweep.model, "loaded_opamps", loaded_opamps)
    found = sweep.model_points(tmp_path, "HEADER", "NETLIST", 1.2, (0, 4, 16))
    for (f0, q), load in zip(found, (0, 4, 16)):
        exact_f0, exact_q = sweep.bench_f0_q(biquad(1.0, 25e-9 * load, 25e-9 * load))
        assert f0 == pytest.approx(exact_f0, rel=1e-4)
        assert q == pytest.approx(exact_q, rel=1e-4)
    assert found[0] == pytest.approx((50e3, 1.0), rel=5e-4)
    assert found[2][0] < 0.95 * 50e3 and found[2][1] > 1.3


def test_points_need_a_model_figure_for_every_load():
    values = [(5e4, 1.0), (4.9e4, 1.1)]
    with pytest.raises(sweep.SweepError):
        sweep.points(biquad_log(values), block_log(2), values[:1], (0, 1))
    rows = sweep.points(biquad_log(values), block_log(2), [(4.8e4, 1.2), (4.7e4, 1.3)], (0, 1))
    assert [(row["model_f0_hz"], row["model_q"]) for row in rows] == [(4.8e4, 1.2), (4.7e4, 1.3)]


def fake_simulate(folder, name, text, timeout=900):
    count = len(sweep.LOADS_PF)
    log = biquad_log([(5e4 - 100 * index, 1.0 + 0.01 * index) for index in range(count)]) if name == "taub_biquad" \
        else block_log(count)
    (folder / f"{name}.log").write_text(log)
    return log


def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep.trim, "simulate", fake_simulate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "HEADER")
    monkeypatch.setenv("SIGNOFF_NETLIST", "NETLIST")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_the_sweep_writes_the_model_columns(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sweep, "model", FakeModel())
    assert sweep.main([]) == 0
    rows = sweep.read_points(tmp_path / sweep.POINTS)
    assert [row["model_f0_hz"] for row in rows] == pytest.approx([50e3 - 100 * load for load in sweep.LOADS_PF])
    assert rows[3]["load_pf"] == 4 and rows[3]["model_q"] == pytest.approx(1.04)
    assert "model_f0_khz_64pf = 43.6000" in capsys.readouterr().out


@pytest.mark.parametrize("fail", ["measure", "loaded", "linear"])
def test_a_failed_model_run_fails_the_sweep(monkeypatch, tmp_path, fail):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sweep, "model", FakeModel(fail))
    assert sweep.main([]) == 1
    assert not (tmp_path / sweep.POINTS).exists()


# decks and commands

DRAWN = ("core", "integrator", "ota_dual", "opamp")


def test_biquad_deck_loads_the_extracted_op_amp_outputs():
    text = sweep.biquad_deck("HEADER", "NETLIST", (0, 2))
    included = re.findall(r"(?m)^\.include (\S+)$", text)
    assert "HEADER" in included and "NETLIST" in included
    assert not [path for path in included if Path(path).stem in DRAWN]
    assert re.search(r"(?m)^cload1 xdut\.xcore\.xint1_vo 0 ", text)
    assert re.search(r"(?m)^cload2 xdut\.xcore\.xint2_vo 0 ", text)
    assert text.count("alter cload2 = 2e-12") == 1
    assert text.count("taub_biquad load=") == 2


def test_block_deck_includes_only_files_that_exist():
    text = sweep.block_deck("HEADER", "NETLIST", (0, 1))
    included = [path for path in re.findall(r"(?m)^\.include (\S+)$", text) if path not in ("HEADER", "NETLIST")]
    assert included and all(Path(path).is_file() for path in included)
    assert text.count("alter cload1 = 1e-12") == 1
    assert text.count('echo "taub_fit') == 4


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_VDD"])
def test_missing_environment_fails(monkeypatch, tmp_path, name):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sweep, "model", FakeModel())
    monkeypatch.delenv(name)
    assert sweep.main([]) == 2
    assert not (tmp_path / sweep.POINTS).exists()


def test_record_command_fails_on_a_missing_run(tmp_path):
    arguments = ["record", "--run", str(tmp_path), "--corners", "tt", "--command", "x", "--out", str(tmp_path / "out.txt")]
    assert sweep.main(arguments) == 1
    assert not (tmp_path / "out.txt").exists()


def test_plot_fails_on_a_missing_record(tmp_path):
    assert taub_plot.main(["--record", str(tmp_path / "none.txt"), "--out", str(tmp_path / "taub.png")]) != 0
    assert not (tmp_path / "taub.png").exists()


def shift_items(pairs, w0taus):
    items = [{"w0tau": -0.02, "shift": {"transistor": (0.0, 0.0), "bench": (0.0, 0.0)}}]
    for (measured, estimate), w0tau in zip(pairs, w0taus):
        items.append({"w0tau": w0tau, "shift": {"transistor": (measured, measured), "bench": (estimate, estimate)}})
    return items


def test_agreement_ends_at_the_first_load_that_misses():
    items = shift_items([(-0.010, -0.0105), (-0.020, -0.030), (-0.040, -0.041)], [0.01, 0.02, 0.04])
    assert sweep.agrees_up_to(items, 0) == 0.01
    items = shift_items([(-0.010, -0.020), (-0.020, -0.0205)], [0.01, 0.02])
    assert sweep.agrees_up_to(items, 1) is None


def test_slope_ratio_of_half_the_terms():
    items = shift_items([(-0.005, -0.010), (-0.010, -0.020), (-0.5, -0.1)], [0.01, 0.02, 0.3])
    assert sweep.slope_ratio(items, 0, 0.05) == pytest.approx(0.5)
    with pytest.raises(sweep.SweepError):
        sweep.slope_ratio(items, 0, 0.001)
