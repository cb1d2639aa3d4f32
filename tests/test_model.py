import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def opamp_gains(b, a0, tau_z, tau_p):
    gains = {}
    for frequency in model.FREQUENCIES:
        s = 1j * model.omega(frequency)
        gains[frequency] = b * (1 + s * tau_z) / ((s + b / a0) * (1 + s * tau_p))
    return gains


@pytest.mark.parametrize("tau_z, tau_p", [(110e-9, 40e-9), (20e-9, 60e-9)])
def test_opamp_fit_recovers_each_term(tau_z, tau_p):
    fitted = model.fit_opamp(opamp_gains(3.1e5, 1550, tau_z, tau_p))
    assert fitted["b"] == pytest.approx(3.1e5, rel=1e-3)
    assert fitted["a0"] == pytest.approx(1550, rel=1e-3)
    assert fitted["tau_z"] == pytest.approx(tau_z, rel=0.02)
    assert fitted["tau_p"] == pytest.approx(tau_p, rel=0.02)


def test_opamp_fit_rejects_a_negative_gain():
    gains = {frequency: -value for frequency, value in opamp_gains(3.1e5, 1550, 1e-7, 4e-8).items()}
    with pytest.raises(ValueError):
        model.fit_opamp(gains)


def test_ota_fit_and_its_sign():
    w = model.omega(model.F0_HZ)
    fitted = model.fit_ota(6.6e-6 / (1 + 1j * w * 95e-9))
    assert fitted["g"] == pytest.approx(6.6e-6, rel=1e-9)
    assert fitted["tau"] == pytest.approx(95e-9, rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_ota(6.6e-6 / (1 - 1j * w * 95e-9))


def test_node_fit_takes_out_the_resistor_ota():
    w = model.omega(model.F0_HZ)
    resistor = {"g": 6.6e-6, "tau": 95e-9}
    admittance = 0.5e-6 + 1j * w * 1.2e-12 + model.ota_at(resistor, model.F0_HZ)
    fitted = model.fit_node(admittance, resistor)
    assert fitted["g"] == pytest.approx(0.5e-6, rel=1e-6)
    assert fitted["c"] == pytest.approx(1.2e-12, rel=1e-6)
    assert model.fit_node(0.3e-6 + 1j * w * 2e-12)["c"] == pytest.approx(2e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_node(0.3e-6 - 1j * w * 2e-12)


def write_curve(path, currents, sign=1):
    count = round(2 * model.SWEEP_V / model.SWEEP_STEP) + 1
    lines = []
    for index in range(count):
        swept = -model.SWEEP_V + index * model.SWEEP_STEP
        values = " ".join(f"{swept:.6e} {current(sign * swept):.9e}" for current in currents)
        lines.append(values)
    path.write_text("\n".join(lines) + "\n")


def test_curve_is_normalised_and_follows_the_sign(tmp_path):
    first = lambda v: 2e-6 * math.tanh(v / 0.3) + 1e-8  # noqa: E731
    second = lambda v: 1e-6 * math.tanh(v / 0.2)  # noqa: E731
    write_curve(tmp_path / "c.txt", [first, second], sign=-1)
    shape = model.curve(tmp_path / "c.txt", 0, -1)
    middle = len(shape["values"]) // 2
    assert shape["vmin"] == pytest.approx(-model.SWEEP_V)
    assert shape["values"][middle] == 0
    # unit slope at zero, so 0.1 V reads about 0.0987 V on a tanh of 0.3 V
    assert shape["values"][middle + 25] == pytest.approx(0.3 * math.tanh(0.1 / 0.3), rel=2e-3)
    other = model.curve(tmp_path / "c.txt", 1, -1)
    assert other["values"][middle + 25] == pytest.approx(0.2 * math.tanh(0.1 / 0.2), rel=3e-3)


def test_balance_finds_the_zero_crossing_off_zero(tmp_path):
    # a pair that balances at +0.112 V and another at -0.05 V, in both sweep directions
    write_curve(tmp_path / "c.txt", [lambda v: 1e-6 * math.tanh((v - 0.112) / 0.3), lambda v: 2e-6 * math.tanh((v + 0.05) / 0.2)])
    assert model.balance(tmp_path / "c.txt", 0, 1) == pytest.approx(0.112, abs=2e-4)
    assert model.balance(tmp_path / "c.txt", 1, 1) == pytest.approx(-0.05, abs=2e-4)
    write_curve(tmp_path / "d.txt", [lambda v: 1e-6 * math.tanh((v - 0.112) / 0.3)], sign=-1)
    assert model.balance(tmp_path / "d.txt", 0, -1) == pytest.approx(0.112, abs=2e-4)


def test_balance_without_a_crossing_fails(tmp_path):
    write_curve(tmp_path / "c.txt", [lambda v: 1e-6 * (2 + math.tanh(v / 0.3))])
    with pytest.raises(ValueError):
        model.balance(tmp_path / "c.txt", 0, 1)
    write_curve(tmp_path / "d.txt", [lambda v: -1e-6 * math.tanh(v / 0.3)])
    with pytest.raises(ValueError):
        model.balance(tmp_path / "d.txt", 0, 1)


def test_curve_taken_from_its_balance(tmp_path):
    write_curve(tmp_path / "c.txt", [lambda v: 2e-6 * math.tanh((v - 0.112) / 0.3)])
    shape = model.curve(tmp_path / "c.txt", 0, 1, centre=0.112)
    assert shape["vmin"] == pytest.approx(-model.SWEEP_V - 0.112)
    # 0.1 V above the balance reads 0.3 tanh(1/3) V, 0.1 V below it the same with its sign
    for offset, sign in ((25, 1), (-25, -1)):
        index = round((0.112 + offset * model.SWEEP_STEP + model.SWEEP_V) / model.SWEEP_STEP)
        swept = shape["vmin"] + index * model.SWEEP_STEP
        assert shape["values"][index] == pytest.approx(0.3 * math.tanh(swept / 0.3), rel=3e-3)
        assert sign * shape["values"][index] > 0
    with pytest.raises(ValueError):
        model.curve(tmp_path / "c.txt", 0, 1, centre=0.599)


def test_curve_with_the_wrong_sign_or_length_fails(tmp_path):
    write_curve(tmp_path / "c.txt", [lambda v: 1e-6 * math.tanh(v / 0.3)], sign=-1)
    with pytest.raises(ValueError):
        model.curve(tmp_path / "c.txt", 0, 1)
    lines = (tmp_path / "c.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        model.curve(tmp_path / "short.txt", 0, -1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + ["0.1 nan? x"] + lines[6:]) + "\n")
    with pytest.raises(ValueError):
        model.curve(tmp_path / "garbled.txt", 0, -1)


NETLIST = """* core, extracted by Magic
.subckt core vdd vss iin bp
X0 a b c d sg13_lv_nmos w=1u l=1u
Cw0 iin vss 100f
Cw1 iin bp_node 2e-15
Cw2 bp_node vss 0.1p
Cw3 xint1_vo vss 300f
Cw4 xint2_vo vdd 3.5e-13
.ends core
.subckt other a
C9 iin 0 1
.ends other
"""


def test_wiring_sums_each_net(tmp_path):
    (tmp_path / "n.spice").write_text(NETLIST)
    caps = model.wiring(tmp_path / "n.spice")
    assert caps["iin"] == pytest.approx(102e-15)
    assert caps["bp_node"] == pytest.approx(102e-15)
    assert caps["xint1_vo"] == pytest.approx(300e-15)
    assert caps["xint2_vo"] == pytest.approx(350e-15)


def test_wiring_needs_an_extracted_core_with_every_net(tmp_path):
    (tmp_path / "schematic.spice").write_text(NETLIST.replace("extracted by Magic", "schematic"))
    with pytest.raises(ValueError):
        model.wiring(tmp_path / "schematic.spice")
    (tmp_path / "missing.spice").write_text(NETLIST.replace("Cw3 xint1_vo vss 300f\n", ""))
    with pytest.raises(ValueError):
        model.wiring(tmp_path / "missing.spice")


def test_spice_numbers():
    assert model.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("3.3e-13") == pytest.approx(3.3e-13)
    with pytest.raises(ValueError):
        model.spice_number("ten")


def test_points_and_figures_are_read_and_checked():
    log = "point 12 gmr 6.6E-06 -1.9E-07\ncode 3 0 op1 1400 -500\nf0 = 51269.8\nnoise\n"
    points, codes = model.read_points(log)
    assert points[(model.F0_HZ, "gmr")] == complex(6.6e-6, -1.9e-7)
    assert codes[(3, model.FREQUENCIES[0], "op1")] == complex(1400, -500)
    assert model.figures(log) == {"f0": 51269.8}
    with pytest.raises(ValueError):
        model.complete(points, [(model.F0_HZ, "gmr"), (model.F0_HZ, "gma")], "blocks run")
    with pytest.raises(ValueError):
        model.figures("f0 = nan?\n")


def test_integrator_errors_keep_the_worst_in_either_order():
    transistor = {25e3: cmath.rect(2.0, math.radians(-92)), 50e3: cmath.rect(1.0, math.radians(-94)),
                  100e3: cmath.rect(0.5, math.radians(-98))}
    printed = {"integrator_25000_gain": 2.02, "integrator_25000_phase_deg": -92.1,
               "integrator_50000_gain": 0.985, "integrator_50000_phase_deg": -93.5,
               "integrator_100000_gain": 0.5, "integrator_100000_phase_deg": -98.0}
    gain, phase = model.integrator_errors(printed, transistor)
    assert gain == pytest.approx(-1.5)
    assert phase == pytest.approx(0.5)
    reordered = dict(reversed(list(transistor.items())))
    assert model.integrator_errors(printed, reordered) == (gain, phase)
    del printed["integrator_50000_gain"]
    with pytest.raises(ValueError):
        model.integrator_errors(printed, transistor)


def synthetic(b=3.1e5):
    """Parameters of an ideal biquad at f0 = b/(2 pi) and Q = gma/gmb = 1, with its poles a thousand times above f0."""
    otas = {name: {"g": 10e-6, "tau": 1e-12} for name in model.OTAS}
    line = [(index - 150) * model.SWEEP_STEP for index in range(301)]
    parameters = {"otas": otas, "curves": {name: {"vmin": line[0], "step": model.SWEEP_STEP, "values": line} for name in otas},
                  "hp": {"g": 1e-12, "c": 50e-15}, "bp": {"g": 1e-12, "c": 50e-15}, "ref": {"g": 1e-6, "c": 1e-9},
                  "x1": {"g": 0.0, "c": 1e-18}, "x2": {"g": 0.0, "c": 1e-18}, "codes": {},
                  "rails": {"vdd": 1.2, "vcm": 0.72, "vcm_ref": 0.72, "op1": 0.8, "op2": 0.8}}
    for code in model.CODES:
        scale = b * (1 + 0.05 * (code - model.NOMINAL))
        opamp = {"b": scale, "a0": 1e6, "tau_z": 1e-12, "tau_p": 2e-12, "slew": 1e3}
        parameters["codes"][code] = {"op1": dict(opamp), "op2": dict(opamp)}
    return parameters


def test_linear_model_gives_the_ideal_biquad():
    f0, q = model.linear_f0_q(synthetic())
    # the hp and bp nodes' poles, 640 times above f0, raise the pole pair by 0.16%
    assert f0 == pytest.approx(3.1e5 / (2 * math.pi) * 1.0016, rel=3e-4)
    assert q == pytest.approx(1.0, rel=5e-3)
    parameters = synthetic()
    parameters["otas"]["gmb"]["g"] = 5e-6
    assert model.linear_f0_q(parameters)[1] == pytest.approx(2.0, rel=1e-2)


def test_predicted_code_is_the_nearest_in_either_direction():
    parameters = synthetic()
    assert model.predicted_code(parameters, 50e3) == model.NOMINAL
    # at code c, f0 scales by 1 + 0.05 (c - 7)
    assert model.predicted_code(parameters, 50e3 / 1.1) == model.NOMINAL + 2
    assert model.predicted_code(parameters, 50e3 / 0.9) == model.NOMINAL - 2


def test_icarus_model_matches_the_ideal_biquad(tmp_path):
    parameters = synthetic()
    parameters["codes"][model.NOMINAL]["op1"]["slew"] = 1e6
    parameters["codes"][model.NOMINAL]["op2"]["slew"] = 1e6
    program = model.compile_model(tmp_path)
    model.parameter_file(parameters, model.NOMINAL, tmp_path / "p.txt", dt=2e-9)
    found = model.run_model(tmp_path, program, tmp_path / "p.txt", "f0")
    f0, q = model.linear_f0_q(parameters)
    assert found["f0_khz"] == pytest.approx(3.1e5 / (2 * math.pi) / 1e3, rel=3e-3)
    # the fixed step delays each block by about one step, which raises f0 by about 0.06% and q by about 0.2% at 2 ns
    assert found["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-3)
    assert found["q"] == pytest.approx(q, rel=5e-3)
    assert found["gain1k"] == pytest.approx(1.0, rel=1e-3)


def test_icarus_model_fails_on_a_missing_or_garbled_parameter(tmp_path):
    program = model.compile_model(tmp_path)
    model.parameter_file(synthetic(), model.NOMINAL, tmp_path / "p.txt", dt=2e-9)
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "missing.txt").write_text("\n".join(line for line in lines if not line.startswith("op2.b ")) + "\n")
    with pytest.raises(ValueError):
        model.run_model(tmp_path, program, tmp_path / "missing.txt", "f0")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:3] + ["op1.b three"] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        model.run_model(tmp_path, program, tmp_path / "garbled.txt", "f0")
    with pytest.raises(ValueError):
        model.run_model(tmp_path, program, tmp_path / "p.txt", "nomode")


def test_icarus_model_holds_the_summing_node_between_the_rails(tmp_path):
    # 20 uA into an OTA that carries 3 uA at most: the hp node rises until it meets a rail
    parameters = synthetic()
    parameters["curves"] = {name: {**shape, "values": [max(-0.3, min(0.3, value)) for value in shape["values"]]}
                            for name, shape in parameters["curves"].items()}
    program = model.compile_model(tmp_path)
    for vcm in (0.3, 0.9):
        parameters["rails"] = {"vdd": 1.2, "vcm": vcm, "vcm_ref": 0.72, "op1": 0.8, "op2": 0.8}
        model.parameter_file(parameters, model.NOMINAL, tmp_path / "p.txt", dt=2e-9)
        found = model.run_model(tmp_path, program, tmp_path / "p.txt", "thd", "+freq=20000", "+amp=20e-6")
        assert found["hp_min_v"] == pytest.approx(-vcm, rel=1e-3)
        assert found["hp_max_v"] == pytest.approx(1.2 - vcm, rel=1e-3)


def test_icarus_model_fails_on_a_rail_on_the_wrong_side(tmp_path):
    parameters = synthetic()
    parameters["rails"] = {"vdd": 1.2, "vcm": -0.1, "vcm_ref": 0.72, "op1": 0.8, "op2": 0.8}
    program = model.compile_model(tmp_path)
    model.parameter_file(parameters, model.NOMINAL, tmp_path / "p.txt", dt=2e-9)
    with pytest.raises(ValueError):
        model.run_model(tmp_path, program, tmp_path / "p.txt", "f0")


def test_budget_splits_f0_into_its_factors():
    parameters = synthetic()
    # A_G1 of 2 and B 10% above the target's
    parameters["otas"]["int1a"]["g"] = 20e-6
    for name in ("op1", "op2"):
        parameters["codes"][model.NOMINAL][name]["b"] = 1.1 * model.omega(50e3)
    terms = model.budget(parameters)
    assert terms["b"] == pytest.approx(0.1, rel=1e-9)
    assert terms["a_g"] == pytest.approx(math.sqrt(2) - 1, rel=1e-9)
    product = (1 + terms["b"]) * (1 + terms["a_g"]) * (1 + terms["tau_b"]) * (1 + terms["rest"])
    assert product * 50e3 == pytest.approx(terms["f0"], rel=1e-9)
    assert abs(terms["tau_b"]) < 1e-4


def test_budget_gives_tau_b_its_sign():
    parameters = synthetic()
    for name in ("op1", "op2"):
        parameters["codes"][model.NOMINAL][name].update({"tau_z": 0.0, "tau_p": 100e-9})
    lagging = model.budget(parameters)["tau_b"]
    for name in ("op1", "op2"):
        parameters["codes"][model.NOMINAL][name].update({"tau_z": 200e-9, "tau_p": 100e-9})
    leading = model.budget(parameters)["tau_b"]
    # a net op-amp delay raises the pole pair by about (gmb/gma) A_G1 B1 tau/2 (1.5% here), and a net lead lowers it
    assert lagging == pytest.approx(0.0155, rel=0.15)
    assert leading == pytest.approx(-0.0155, rel=0.15)


def test_bp_centre_of_the_ideal_biquad_is_f0_and_moves_with_b1():
    parameters = synthetic()
    f0 = model.linear_f0_q(parameters)[0]
    assert model.bp_centre(parameters) == pytest.approx(f0, rel=0.01)
    # B1 four times B2 keeps w0 at the root of the product and bp's centre with it
    parameters["codes"][model.NOMINAL]["op1"]["b"] *= 4
    assert model.bp_centre(parameters) == pytest.approx(2 * f0, rel=0.01)


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        model.figures("f0 = nan\n")
    with pytest.raises(ValueError):
        model.read_points("point 12 gmr nan -1.9E-07\n")
    with pytest.raises(ValueError):
        model.read_points("code 3 0 op1 inf -500\n")
