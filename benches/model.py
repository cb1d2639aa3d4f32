"""Model bench: block simulations give each parameter, the SystemVerilog model runs in Icarus, and its f0 is held against the transistors'."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import trim

ROOT = Path(__file__).resolve().parent.parent
F0_HZ = 50e3
# octaves from f0/4096 to 64 f0: A0 at the lowest, B and tau_b at f0, the op-amp's zero and pole above
FREQUENCIES = tuple(F0_HZ * 2.0 ** k for k in range(-12, 7))
CODES = range(16)
NOMINAL = trim.NOMINAL

# extracted nets of the core and the bench parameter that carries each one's wiring
WIRING = {"iin": "cw_hp", "bp_node": "cw_bp", "xint1_vo": "cw_vo1", "xint2_vo": "cw_vo2"}

# complex quantities of the blocks deck: name, ngspice expression
QUANTITIES = {
    "gmr": "i(vhr)/(v(vc) - v(ntr))",
    "gma": "i(vha)/(v(vc) - v(nta))",
    "gmb": "i(vhb)/(v(vc) - v(ntb))",
    "int1a": "i(vhd1)/(v(nd1) - v(vr))",
    "int1b": "i(vsd1)/(v(nd1) - v(vr))",
    "int2a": "i(vhd2)/(v(nd2) - v(vr))",
    "int2b": "i(vsd2)/(v(nd2) - v(vr))",
    "y_hp": "-i(vh)/(v(hp) - v(vc))",
    "y_bp": "-i(vp)/(v(bpn) - v(vc))",
    "h_int1": "(v(ibp) - v(vc))/(v(ihp) - v(vc))",
    "h_int2": "(v(jhp) - v(vc))/(v(jbp) - v(vc))",
    "x_int1": "i(vri1)/(v(nd1) - v(ri1))",
    "x_int2": "i(vri2)/(v(nd2) - v(ri2))",
}
# op-amp gain, output over differential input
OPAMPS = {"op1": "v(out1)/(v(in1) - v(fb1))", "op2": "v(out2)/(v(vc) - v(fb2))"}
OTAS = ("gmr", "gma", "gmb", "int1a", "int1b", "int2a", "int2b")

# large-signal curves: OTA outputs, swept source, output current, and the sign that turns the sweep into v(inp) - v(inn)
CURVES = {
    "gmr": ("vtr", "i(vhr)", -1),
    "gma": ("vta", "i(vha)", -1),
    "gmb": ("vtb", "i(vhb)", -1),
    "int1a": ("vd1", "i(vhd1)", 1),
    "int1b": ("vd1", "i(vsd1)", 1),
    "int2a": ("vd2", "i(vhd2)", 1),
    "int2b": ("vd2", "i(vsd2)", 1),
}
SWEEP_V = 0.6
SWEEP_STEP = 0.004
# the dual OTA that each op-amp drives, and the sweep of its input: its unequal pair balances off zero input
BALANCE = {"op1": ("int1a", "vd1"), "op2": ("int2a", "vd2")}

# frequencies of the op-amp fit, as indices into FREQUENCIES: A0 at the lowest, B well below f0, the zero and pole near f0
LOW, MID = 0, 8
NEAR = (11, 12, 13, 14)
SLEW_STEP = 0.2

POINT = re.compile(r"^point (\d+) (\w+) (\S+) (\S+)$")
CODE_POINT = re.compile(r"^code (\d+) (\d+) (\w+) (\S+) (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def wiring(netlist):
    """Each listed net's capacitance in the extracted core, summed over every capacitor on it."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ms)^\.subckt core .*?^\.ends", text)
    if not match or "extracted" not in text[:match.start()].lower():
        raise ValueError("the netlist holds no extracted core")
    total = {net: 0.0 for net in WIRING}
    for line in match[0].splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = spice_number(fields[3])
        for net in (fields[1], fields[2]):
            if net in total:
                total[net] += value
    for net, value in total.items():
        if value <= 0:
            raise ValueError(f"the extracted core has no capacitance on {net}")
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def echo_complex(prefix, name, expression):
    return [f"let z = {expression}", "let zr = real(z)", "let zi = imag(z)", f'echo "{prefix} {name} $&zr $&zi"']


def prologue(title, header, netlist, caps, parts, balance):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}.spice" for name in ("opamp", "ota", "ota_dual")]
    lines += [f".include {ROOT / 'benches/lib' / part}" for part in ("model_rig.inc", *parts)]
    lines += [f".param {WIRING[net]}={value:.4e}" for net, value in caps.items()]
    # each dual OTA's input where its outputs balance, against vcm_ref
    lines += [f".param vbal{number}={balance[f'op{number}']:.6e}" for number in (1, 2)]
    return lines


def blocks_deck(header, netlist, caps, balance):
    """OTAs, summing nodes, int1 and int2 at code 7: complex values at every octave."""
    parts = ("model_opamps.inc", "model_otas.inc", "model_nodes.inc")
    lines = prologue("model parameters: OTAs and nodes", header, netlist, caps, parts, balance)
    lines += [".control", "op", f"ac oct 1 {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}"]
    for index, frequency in enumerate(FREQUENCIES):
        for name, expression in QUANTITIES.items():
            lines += echo_complex(f"point {index}", name, f"({expression})[{index}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def curves_deck(header, netlist, caps):
    """Each OTA's output current against its differential input, in a deck of the OTAs alone, so that no op-amp
    loop of the node circuits has to follow the sweep."""
    unbalanced = {name: 0.0 for name in BALANCE}
    lines = prologue("model parameters: OTA curves", header, netlist, caps, ("model_opamps.inc", "model_otas.inc"), unbalanced)
    lines.append(".control")
    for source in dict.fromkeys(source for source, _, _ in CURVES.values()):
        currents = [current for swept, current, _ in CURVES.values() if swept == source]
        lines += [f"dc {source} {-SWEEP_V} {SWEEP_V} {SWEEP_STEP}", f"wrdata curve_{source}.txt {' '.join(currents)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def codes_deck(header, netlist, caps, vdd, balance, codes=CODES):
    """Both op-amps at every trim code, from the lowest octave to four times f0, each output where its OTA balances."""
    lines = prologue("model parameters: op-amps at every code", header, netlist, caps, ("model_opamps.inc",), balance)
    lines.append(".control")
    for code in codes:
        lines += trim.pins(code, vdd)
        lines.append(f"ac oct 1 {FREQUENCIES[0]:.6g} {FREQUENCIES[max(NEAR)]:.6g}")
        for index in (LOW, MID, *NEAR):
            for name, expression in OPAMPS.items():
                lines += echo_complex(f"code {code} {index}", name, f"({expression})[{index}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slew_deck(header, netlist, caps, balance):
    """Both op-amps as followers: the output's rate between 20% and 80% of a 0.2 V step."""
    lines = prologue("model parameters: slew rates", header, netlist, caps, ("model_slew.inc",), balance)
    lines += [".control", "tran 10n 30u"]
    low, high = 0.2 * SLEW_STEP, 0.8 * SLEW_STEP
    for number in (1, 2):
        lines += [f"let step{number} = v(sout{number}) - v(vc)",
                  f"meas tran low{number} when step{number}={low:g} rise=1",
                  f"meas tran high{number} when step{number}={high:g} rise=1",
                  f"let slew{number} = {high - low:g}/(high{number} - low{number})",
                  f'echo "op{number}_slew = $&slew{number}"']
    lines += ["meas tran vcm_v find v(vc) at=1u", "meas tran vcm_ref_v find v(vr) at=1u",
              'echo "vcm_v = $&vcm_v"', 'echo "vcm_ref_v = $&vcm_ref_v"']
    lines += ["alter iref acmag=1", f"ac lin 1 {F0_HZ:g} {F0_HZ:g}"]
    lines += ["let z = 1/v(vcm_ref)", "let zr = real(z)", "let zi = imag(z)", 'echo "y_ref_re = $&zr"', 'echo "y_ref_im = $&zi"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, vdd, code=NOMINAL):
    """The transistor biquad's AC run at one code, with the benches' f0 and q."""
    measure = (ROOT / "benches/lib/f0q.inc").read_text()
    lines = ["* transistor biquad", *trim.circuit(header, netlist), ".control", *trim.pins(code, vdd), "op", "ac dec 100 10 200k",
             measure, 'echo "f0 = $&f0"', 'echo "q = $&q"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(log):
    """(frequency, name) and (code, frequency, name) to complex values, from the run's echoes of frequency indices."""
    points, codes = {}, {}
    for line in log.splitlines():
        line = line.strip()
        match = POINT.match(line)
        if match:
            points[(FREQUENCIES[int(match[1])], match[2])] = finite_complex(match[3], match[4], line)
            continue
        match = CODE_POINT.match(line)
        if match:
            codes[(int(match[1]), FREQUENCIES[int(match[2])], match[3])] = finite_complex(match[4], match[5], line)
    return points, codes


def finite_complex(real, imaginary, line):
    value = complex(float(real), float(imaginary))
    if not cmath.isfinite(value):
        raise ValueError(f"not a finite value: {line}")
    return value


def figures(log):
    """name = value lines; a value that is not a finite number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{match[1]} is {match[2]!r}")
            if not math.isfinite(found[match[1]]):
                raise ValueError(f"{match[1]} is {match[2]!r}")
    return found


def omega(frequency):
    return 2 * math.pi * frequency


def fit_opamp(gain):
    """A(s) = B (1 + s tau_z) / ((s + B/A0)(1 + s tau_p)) from the gains at the fit frequencies (frequency to complex)."""
    a0 = 1 / (1 / gain[FREQUENCIES[LOW]]).real
    b = omega(FREQUENCIES[MID]) / (1 / gain[FREQUENCIES[MID]]).imag
    if not (a0 > 1 and b > 0):
        raise ValueError(f"op-amp fit: A0 {a0:.4g}, B {b:.4g}")
    # X (1 + jw tau_p) = 1 + jw tau_z, by least squares over the frequencies near f0
    rows, rhs = [], []
    for index in NEAR:
        w = omega(FREQUENCIES[index])
        x = gain[FREQUENCIES[index]] * (1j * w + b / a0) / b
        rows += [(0.0, w * x.imag), (w, -w * x.real)]
        rhs += [x.real - 1, x.imag]
    tau_z, tau_p = least_squares(rows, rhs)
    if not (tau_p > 0 and tau_z >= 0):
        raise ValueError(f"op-amp fit: tau_z {tau_z:.4g} s, tau_p {tau_p:.4g} s")
    return {"b": b, "a0": a0, "tau_z": tau_z, "tau_p": tau_p}


def fit_opamps(codes, code):
    """Both op-amps fitted at one code from the codes run's points; a missing point fails."""
    fits = {}
    for name in OPAMPS:
        keys = [(code, FREQUENCIES[index], name) for index in (LOW, MID, *NEAR)]
        complete(codes, keys, f"op-amp run at code {code}")
        fits[name] = fit_opamp({key[1]: codes[key] for key in keys})
    return fits


def least_squares(rows, rhs):
    """Two unknowns from the normal equations."""
    s11 = sum(r[0] * r[0] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    t1 = sum(r[0] * y for r, y in zip(rows, rhs))
    t2 = sum(r[1] * y for r, y in zip(rows, rhs))
    det = s11 * s22 - s12 * s12
    if det == 0:
        raise ValueError("singular fit")
    return (t1 * s22 - t2 * s12) / det, (s11 * t2 - s12 * t1) / det


def fit_ota(value, frequency=F0_HZ):
    """g/(1 + s tau) through the transconductance at f0."""
    inverse = 1 / value
    g = 1 / inverse.real
    tau = inverse.imag * g / omega(frequency)
    if not (g > 0 and tau > 0):
        raise ValueError(f"OTA fit: g {g:.4g} S, tau {tau:.4g} s")
    return {"g": g, "tau": tau}


def ota_at(ota, frequency):
    return ota["g"] / (1 + 1j * omega(frequency) * ota["tau"])


def fit_node(admittance, resistor=None):
    """Conductance and capacitance at f0, once a resistor-connected OTA on the node is taken out."""
    rest = admittance - (ota_at(resistor, F0_HZ) if resistor else 0)
    c = rest.imag / omega(F0_HZ)
    if not c > 0:
        raise ValueError(f"node fit: C {c:.4g} F")
    return {"g": rest.real, "c": c}


def sweep(path, column, sign):
    """(v(inp) - v(inn), output current) rows of one column of a curves run, in rising order."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((sign * float(fields[0]), float(fields[2 * column + 1])))
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} is unreadable")
    rows.sort()
    count = round(2 * SWEEP_V / SWEEP_STEP) + 1
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} points, not {count}")
    if abs(rows[count // 2][0]) > SWEEP_STEP / 100:
        raise ValueError(f"{path}: the sweep does not pass through zero")
    return rows


def balance(path, column, sign):
    """The input (volts) at which the output current crosses zero rising, the crossing nearest zero input."""
    rows = sweep(path, column, sign)
    crossings = []
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if i0 <= 0 < i1 or i0 < 0 <= i1:
            crossings.append(v0 - i0 * (v1 - v0) / (i1 - i0))
    if not crossings:
        raise ValueError(f"{path}: the output current does not cross zero rising")
    return min(crossings, key=abs)


def curve(path, column, sign, centre=0.0):
    """The output current against v(inp) - v(inn), taken from centre and normalised to a unit slope there (volts)."""
    rows = sweep(path, column, sign)
    position = (centre - rows[0][0]) / SWEEP_STEP
    below = math.floor(position + 1e-9)
    if not 1 <= below <= len(rows) - 3:
        raise ValueError(f"{path}: centre {centre:.4g} V lies too near the end of the sweep")
    fraction = position - below if position - below > 1e-6 else 0.0

    def slope_at(k):
        return (rows[k + 1][1] - rows[k - 1][1]) / (rows[k + 1][0] - rows[k - 1][0])

    level = rows[below][1] + fraction * (rows[below + 1][1] - rows[below][1])
    slope = slope_at(below) + fraction * (slope_at(below + 1) - slope_at(below)) if fraction else slope_at(below)
    if not slope > 0:
        raise ValueError(f"{path}: slope {slope:.4g} at {centre:.4g} V")
    return {"vmin": rows[0][0] - centre, "step": SWEEP_STEP, "values": [(current - level) / slope for _, current in rows]}


def complete(found, keys, what):
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"{what}: no value for {missing[0]}")


def measure(folder, header, netlist, vdd, codes_run=CODES):
    """Every block parameter at this corner, from four ngspice runs in folder; the op-amps at the codes given."""
    caps = wiring(netlist)
    trim.simulate(folder, "model_curves", curves_deck(header, netlist, caps))
    columns = {}
    for name, (source, current, sign) in CURVES.items():
        column = [other for swept, other, _ in CURVES.values() if swept == source].index(current)
        columns[name] = (folder / f"curve_{source}.txt", column, sign)
    balanced = {opamp: balance(*columns[ota]) for opamp, (ota, _) in BALANCE.items()}
    points, _ = read_points(trim.simulate(folder, "model_blocks", blocks_deck(header, netlist, caps, balanced)))
    complete(points, [(frequency, name) for frequency in FREQUENCIES for name in QUANTITIES], "blocks run")
    codes_text = codes_deck(header, netlist, caps, vdd, balanced, codes_run)
    _, codes = read_points(trim.simulate(folder, "model_codes", codes_text))
    slews = figures(trim.simulate(folder, "model_slew", slew_deck(header, netlist, caps, balanced)))
    complete(slews, ["op1_slew", "op2_slew", "y_ref_re", "y_ref_im", "vcm_v", "vcm_ref_v"], "slew and vcm_ref run")

    # each op-amp output rests where its OTA balances, above vcm_ref
    rails = {"vdd": vdd, "vcm": slews["vcm_v"], "vcm_ref": slews["vcm_ref_v"]}
    rails.update({opamp: slews["vcm_ref_v"] + offset for opamp, offset in balanced.items()})
    parameters = {"wiring": caps, "otas": {}, "curves": {}, "codes": {}, "balance": balanced, "rails": rails}
    for name in OTAS:
        parameters["otas"][name] = fit_ota(points[(F0_HZ, name)])
    centres = {ota: balanced[opamp] for opamp, (ota, _) in BALANCE.items()}
    centres.update({"int1b": balanced["op1"], "int2b": balanced["op2"]})
    for name in CURVES:
        parameters["curves"][name] = curve(*columns[name], centre=centres.get(name, 0.0))
    parameters["hp"] = fit_node(points[(F0_HZ, "y_hp")], parameters["otas"]["gmr"])
    parameters["bp"] = fit_node(points[(F0_HZ, "y_bp")], parameters["otas"]["gma"])
    parameters["ref"] = fit_node(complex(slews["y_ref_re"], slews["y_ref_im"]))
    for number in (1, 2):
        parameters[f"x{number}"] = fit_node(points[(F0_HZ, f"x_int{number}")])
    for code in codes_run:
        parameters["codes"][code] = fit_opamps(codes, code)
    # slew is run at code 7 alone; it follows the tail current, as B does, from code to code
    for name in OPAMPS:
        nominal = parameters["codes"][NOMINAL][name]["b"]
        for code in codes_run:
            fitted = parameters["codes"][code][name]
            fitted["slew"] = slews[f"{name}_slew"] * fitted["b"] / nominal
    parameters["integrator"] = {frequency: points[(frequency, "h_int1")] for frequency in (F0_HZ / 2, F0_HZ, 2 * F0_HZ)}
    return parameters


def loaded_opamps(folder, header, netlist, vdd, load, balanced, code=NOMINAL):
    """Both op-amps at one code with an added capacitance on each output, fitted as in measure()."""
    caps = wiring(netlist)
    for net in ("xint1_vo", "xint2_vo"):
        caps[net] += load
    text = codes_deck(header, netlist, caps, vdd, balanced, codes=(code,))
    _, codes = read_points(trim.simulate(folder, f"model_load{load * 1e12:g}pf", text))
    return fit_opamps(codes, code)


def with_opamps(parameters, opamps, code=NOMINAL):
    """A copy of the parameters with other op-amps at one code; each keeps its slew rate."""
    changed = dict(parameters)
    changed["codes"] = dict(parameters["codes"])
    changed["codes"][code] = {name: {**parameters["codes"][code][name], **fitted} for name, fitted in opamps.items()}
    return changed


def parameter_file(parameters, code, path, dt=1e-9):
    """The model's parameter file at one trim code."""
    lines = [f"# block parameters at code {code}, written by benches/model.py from this run's simulations", f"model.dt {dt:.6e}"]
    for name, fitted in parameters["codes"][code].items():
        lines += [f"{name}.{key} {value:.9e}" for key, value in fitted.items()]
    for node in ("hp", "bp", "ref", "x1", "x2"):
        lines += [f"{node}.{key} {value:.9e}" for key, value in parameters[node].items()]
    # rails: the summing nodes are taken from vcm and each op-amp output from its own resting level
    rails = parameters["rails"]
    for name, level in (("hp", "vcm"), ("bp", "vcm"), ("op1", "op1"), ("op2", "op2")):
        lines += [f"{name}.low {-rails[level]:.9e}", f"{name}.high {rails['vdd'] - rails[level]:.9e}"]
    for name in OTAS:
        lines += [f"{name}.{key} {value:.9e}" for key, value in parameters["otas"][name].items()]
        shape = parameters["curves"][name]
        lines += [f"{name}.vmin {shape['vmin']:.9e}", f"{name}.step {shape['step']:.9e}", f"{name}.points {len(shape['values'])}"]
        lines += [f"{name}.curve {index} {value:.9e}" for index, value in enumerate(shape["values"])]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    sources = [str(ROOT / "model/biquad_model.sv"), str(ROOT / "model/biquad_tb.sv")]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *sources], capture_output=True, text=True)
    if run.returncode or run.stderr.strip():
        raise ValueError(f"iverilog: {(run.stderr or run.stdout).strip()[:200]}")
    return folder / "model.vvp"


def run_model(folder, program, params, mode, *extra, timeout=900):
    """One Icarus run of the model; any error line or a missing end mark fails."""
    run = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+mode={mode}", *extra], cwd=folder,
                         capture_output=True, text=True, timeout=timeout)
    log = run.stdout + run.stderr
    with open(folder / "model_runs.log", "a") as record:
        record.write(f"== {mode} {params} {' '.join(extra)}\n{log}")
    if run.returncode or "model error" in log or "model_done = 1" not in log:
        error = next((line for line in log.splitlines() if "error" in line.lower()), f"exit {run.returncode}")
        raise ValueError(f"model: {error.strip()}")
    return figures(run.stdout)


def linear_lp(parameters, code, frequency):
    """lp over iin of the model's small-signal equations."""
    return linear_outputs(parameters, code, frequency)[0]


def linear_outputs(parameters, code, frequency):
    """lp and bp over iin of the model's small-signal equations: the nodes hp, bp and vcm_ref solved at one frequency."""
    s = 1j * omega(frequency)

    def ota(name):
        return parameters["otas"][name]["g"] / (1 + s * parameters["otas"][name]["tau"])

    def opamp(name):
        fitted = parameters["codes"][code][name]
        return fitted["b"] * (1 + s * fitted["tau_z"]) / ((s + fitted["b"] / fitted["a0"]) * (1 + s * fitted["tau_p"]))

    def node(name):
        return parameters[name]["g"] + s * parameters[name]["c"]

    a1, a2 = opamp("op1"), -opamp("op2")
    x1, x2 = node("x1"), node("x2")
    # unknowns v_hp, v_bp, v_ref; vo1 = a1 v_hp and vo2 = a2 v_bp
    matrix = [[node("hp") + ota("gmr"), ota("gmb") - ota("int2a") * a2, ota("int2a")],
              [-ota("int1a") * a1, node("bp") + ota("gma"), ota("int1a")],
              [-x1 * a1, -x2 * a2, node("ref") + x1 + x2]]
    v_hp, v_bp, v_ref = solve3(matrix, [1, 0, 0])
    return ota("int2b") * (a2 * v_bp - v_ref), ota("int1b") * (a1 * v_hp - v_ref)


def bp_centre(parameters, code=NOMINAL):
    """Geometric mean of bp's -3 dB edges (Hz), on a grid of 400 points a decade from 1 kHz to 1 MHz."""
    grid = [1e3 * 10 ** (k / 400) for k in range(1201)]
    gain = [abs(linear_outputs(parameters, code, frequency)[1]) for frequency in grid]
    peak = max(range(len(grid)), key=gain.__getitem__)
    edge = gain[peak] / math.sqrt(2)
    below = [k for k in range(peak) if gain[k] < edge]
    above = [k for k in range(peak, len(grid)) if gain[k] < edge]
    if not below or not above:
        raise ValueError("bp's -3 dB edges lie outside 1 kHz to 1 MHz")
    return math.sqrt(grid[below[-1]] * grid[above[0]])


def solve3(matrix, rhs):
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if whole == 0:
        raise ValueError("singular node equations")
    result = []
    for column in range(3):
        swapped = [[rhs[row] if k == column else matrix[row][k] for k in range(3)] for row in range(3)]
        result.append(det(swapped) / whole)
    return result


def linear_f0_q(parameters, code=NOMINAL):
    """f0 (Hz) and q of the small-signal model, as the benches define them: where bp's gain peaks, and lp's gain there
    over its gain at 1 kHz."""
    def bp_gain(frequency):
        return abs(linear_outputs(parameters, code, frequency)[1])

    # the peak on a grid of 200 points a decade from 1 kHz to 1 MHz, then golden sections between its neighbours
    grid = [1e3 * 10 ** (k / 200) for k in range(601)]
    gains = [bp_gain(frequency) for frequency in grid]
    peak = max(range(len(grid)), key=gains.__getitem__)
    if peak in (0, len(grid) - 1):
        raise ValueError("bp of the small-signal model does not peak between 1 kHz and 1 MHz")
    low, high = math.log(grid[peak - 1]), math.log(grid[peak + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if bp_gain(math.exp(left)) < bp_gain(math.exp(right)):
            low = left
        else:
            high = right
    f0 = math.exp((low + high) / 2)
    return f0, abs(linear_lp(parameters, code, f0)) / abs(linear_lp(parameters, code, 1e3))


def phase_f0_q(parameters, code=NOMINAL):
    """f0 (Hz) and q of the small-signal model read at lp's 90-degree point, as the tau_b sweep reads them."""
    reference = linear_lp(parameters, code, 10.0)

    def turned(frequency):
        return cmath.phase(linear_lp(parameters, code, frequency) / reference)

    # walk up from 1 kHz in steps small enough that the phase cannot jump, then halve the step that crosses
    low, previous = 1e3, turned(1e3)
    while True:
        high = low * 10 ** 0.005
        now = turned(high)
        if now > previous + 0.5 or high > 1e7:
            raise ValueError("the small-signal model does not turn through 90 degrees below 10 MHz")
        if now <= -math.pi / 2:
            break
        low, previous = high, now
    for _ in range(50):
        middle = math.sqrt(low * high)
        if turned(middle) > -math.pi / 2:
            low = middle
        else:
            high = middle
    f0 = math.sqrt(low * high)
    return f0, abs(linear_lp(parameters, code, f0)) / abs(linear_lp(parameters, code, 1e3))


def budget(parameters, code=NOMINAL, target=trim.TARGET_HZ):
    """The f0 error as factors: B, the A_G current ratios, the op-amps' tau_b and the rest (node and OTA poles,
    vcm_ref, finite A0), each as a fraction, so that their product is the small-signal model's f0 over the target."""
    opamps = parameters["codes"][code]
    otas = parameters["otas"]
    b = math.sqrt(opamps["op1"]["b"] * opamps["op2"]["b"]) / omega(target)
    a_g = math.sqrt(otas["int1a"]["g"] / otas["gmr"]["g"] * otas["int2a"]["g"] / otas["gma"]["g"])
    f0 = linear_f0_q(parameters, code)[0]
    untimed = with_opamps(parameters, {name: {"tau_z": 0.0, "tau_p": 0.0} for name in OPAMPS}, code)
    f0_untimed = linear_f0_q(untimed, code)[0]
    return {"b": b - 1, "a_g": a_g - 1, "tau_b": f0 / f0_untimed - 1, "rest": f0_untimed / (target * b * a_g) - 1,
            "f0": f0}


def budget_figures(terms):
    """The budget as printed figures: the small-signal f0 and each factor in percent."""
    lines = [f"f0_linear_khz = {terms['f0'] / 1e3:.4f}"]
    return lines + [f"budget_{name}_pct = {100 * value:.3f}" for name, value in terms.items() if name != "f0"]


def integrator_errors(model, transistor):
    """Worst gain error (%) and phase error (deg) of the model's int1 against the transistors' at f0/2, f0 and 2 f0."""
    gain_error, phase_error = 0.0, 0.0
    for frequency, value in transistor.items():
        key = f"integrator_{round(frequency)}"
        if f"{key}_gain" not in model or f"{key}_phase_deg" not in model:
            raise ValueError(f"the model printed no integrator point at {frequency:g} Hz")
        gain = 100 * (model[f"{key}_gain"] / abs(value) - 1)
        phase = (model[f"{key}_phase_deg"] - math.degrees(cmath.phase(value)) + 180) % 360 - 180
        gain_error = gain if abs(gain) > abs(gain_error) else gain_error
        phase_error = phase if abs(phase) > abs(phase_error) else phase_error
    return gain_error, phase_error


def predicted_code(parameters, f0_nominal, target=trim.TARGET_HZ):
    """The code nearest the target, with f0 scaled from the nominal code by the root of B1 B2."""
    nominal = parameters["codes"][NOMINAL]
    estimate = {}
    for code, opamps in parameters["codes"].items():
        ratio = opamps["op1"]["b"] * opamps["op2"]["b"] / (nominal["op1"]["b"] * nominal["op2"]["b"])
        estimate[code] = f0_nominal * math.sqrt(ratio)
    return min(sorted(estimate), key=lambda code: abs(estimate[code] - target))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header, netlist, vdd = trim.environment()
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        parameters = measure(folder, header, netlist, vdd)
        transistor = figures(trim.simulate(folder, "model_transistors", transistor_deck(header, netlist, vdd)))
        complete(transistor, ["f0", "q"], "transistor run")
        program = compile_model(folder)
        nominal_file = folder / f"params_code{NOMINAL}.txt"
        parameter_file(parameters, NOMINAL, nominal_file)
        nominal = run_model(folder, program, nominal_file, "f0")
        complete(nominal, ["f0_khz", "q"], "model f0 run")
        chain = run_model(folder, program, nominal_file, "integrator")
        gain_error, phase_error = integrator_errors(chain, parameters["integrator"])
        code = predicted_code(parameters, nominal["f0_khz"] * 1e3)
        trimmed = nominal
        if code != NOMINAL:
            parameter_file(parameters, code, folder / f"params_code{code}.txt")
            trimmed = run_model(folder, program, folder / f"params_code{code}.txt", "f0")
        complete(trimmed, ["f0_khz", "q"], "model f0 run at the trimmed code")
        terms = budget(parameters)
        centre = bp_centre(parameters)
        bare = {**parameters, "hp": {**parameters["hp"], "c": 0.0}, "bp": {**parameters["bp"], "c": 0.0}}
        bare_offset = bp_centre(bare) / linear_f0_q(bare)[0] - 1
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    f0_transistor = transistor["f0"] / 1e3
    print(f"f0_model_khz = {nominal['f0_khz']:.4f}")
    print(f"f0_transistor_khz = {f0_transistor:.4f}")
    print(f"f0_error_pct = {100 * abs(nominal['f0_khz'] / f0_transistor - 1):.3f}")
    print(f"f0_signed_error_pct = {100 * (nominal['f0_khz'] / f0_transistor - 1):.3f}")
    print(f"q_model = {nominal['q']:.4f}")
    print(f"q_transistor = {transistor['q']:.4f}")
    print(f"integrator_gain_error_pct = {gain_error:.3f}")
    print(f"integrator_phase_error_deg = {phase_error:.3f}")
    print(f"model_code = {code}")
    print(f"f0_model_trimmed_khz = {trimmed['f0_khz']:.4f}")
    print(f"q_model_trimmed = {trimmed['q']:.4f}")
    for name in OPAMPS:
        fitted = parameters["codes"][NOMINAL][name]
        print(f"{name}_b_krad = {fitted['b'] / 1e3:.3f}")
        print(f"{name}_tau_b_ns = {1e9 * (fitted['tau_p'] - fitted['tau_z']):.2f}")
    print(f"bp_offset_pct = {100 * (centre / terms['f0'] - 1):.2f}")
    print(f"bp_offset_without_node_c_pct = {100 * bare_offset:.2f}")
    print("\n".join(budget_figures(terms)))
    print(f"a_g1 = {parameters['otas']['int1a']['g'] / parameters['otas']['gmr']['g']:.4f}")
    print(f"a_g2 = {parameters['otas']['int2a']['g'] / parameters['otas']['gma']['g']:.4f}")
    print(f"gmb_over_gma = {parameters['otas']['gmb']['g'] / parameters['otas']['gma']['g']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
