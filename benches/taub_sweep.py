"""tau_b sweep: a load on both op-amp outputs moves their second pole; f0 and q against the thesis' terms and the model."""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import mismatch_record
import model
import trim

ROOT = Path(__file__).resolve().parent.parent
LOADS_PF = (0, 1, 2, 4, 8, 16, 32, 64)
FIT_HZ = 50e3
LOW_HZ = 10.0
REFERENCE_HZ = 1e3
PHASE_START_HZ = 10.0
# A clean low-pass keeps its 1 kHz gain inside the function_corners range and peaks at most 6 dB above it (Q near 2).
GAIN_LIMIT_DB = 0.5
PEAK_LIMIT_DB = 6.0
MIN_CLEAN = 5
# first-order terms count as holding while they stay within this share of the exact shift
HOLD_SHARE = 0.1
POINTS = "taub_points.txt"
COLUMNS = ("load_pf", "f0_hz", "q", "gain1k_db", "peak_db", "b1", "b2", "tau1", "tau2", "a0_1", "a0_2",
           "gm_o1", "gm_o2", "gmr", "gma", "gmb", "model_f0_hz", "model_q")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
LINES = {
    "taub_biquad": re.compile(rf"^taub_biquad load=(\d+) f0={NUMBER} q={NUMBER} gain1k={NUMBER} peak={NUMBER}$"),
    "taub_low": re.compile(rf"^taub_low load=(\d+) amp=([12]) re={NUMBER} gm={NUMBER}$"),
    "taub_fit": re.compile(rf"^taub_fit load=(\d+) amp=([12]) re={NUMBER} im={NUMBER}$"),
    "taub_ota": re.compile(rf"^taub_ota name=(gmr|gma|gmb) g={NUMBER}$"),
}


class SweepError(Exception):
    pass


# decks

def rooted(text):
    return re.sub(r"(?m)^\.include (benches/\S+)$", lambda match: f".include {ROOT / match[1]}", text)


def farads(load_pf):
    return f"{load_pf * 1e-12:.6g}"


def biquad_deck(header, netlist, loads=LOADS_PF):
    measure = (ROOT / "benches/lib/f0_phase.inc").read_text()
    lines = ["* tau_b sweep, biquad with a load on both op-amp outputs", *trim.circuit(header, netlist),
             "* added load, on the op-amp output nets of the extracted core",
             "cload1 xdut.xcore.xint1_vo 0 0", "cload2 xdut.xcore.xint2_vo 0 0", ".control"]
    for index, load in enumerate(loads):
        lines += [f"alter cload1 = {farads(load)}", f"alter cload2 = {farads(load)}", "op", "ac dec 50 10 10Meg", measure,
                  "meas ac peak max hdb",
                  f'echo "taub_biquad load={index} f0=$&f0 q=$&q gain1k=$&gain1k peak=$&peak"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


BLOCK = """
* bias, vcm buffer and DAC tails from the IP's own cells; OTA outputs held near vcm and sensed
{bias}
vhold hold 0 {{0.6*vdd}}

* op-amp 1 as in int1, driven on inp; 1 MH feeds vo back to inn at DC, and 1 F holds inn at vcm above a few mHz
vdrive1 inp1 vcm dc 0 ac 0
xop1 vdd 0 inp1 inn1 vo1 ib_op1 tail1 opamp
lfb1 vo1 inn1 1Meg
cfb1 inn1 vcm 1
xota1 vdd 0 vo1 vcm_ref outa1 outb1 ib_ota1 ota_dual
vsense1a outa1 hold 0
vsense1b outb1 hold 0

* op-amp 2 as in int2, driven on inn through 1 F, with the same DC feedback
vdrive2 drive2 vcm dc 0 ac 0
xop2 vdd 0 vcm inn2 vo2 ib_op2 tail2 opamp
lfb2 vo2 inn2 1Meg
cfb2 inn2 drive2 1
xota2 vdd 0 vo2 vcm_ref outa2 outb2 ib_ota2 ota_dual
vsense2a outa2 hold 0
vsense2b outb2 hold 0

* gmr and gma as resistors on a driven node, gmb from bp into a held hp
vdrivegmr nodegmr vcm dc 0 ac 0
xgmr vdd 0 vcm nodegmr nodegmr ib_gmr ota
vdrivegma nodegma vcm dc 0 ac 0
xgma vdd 0 vcm nodegma nodegma ib_gma ota
vdrivegmb nodegmb vcm dc 0 ac 0
xgmb vdd 0 vcm nodegmb outgmb ib_gmb ota
vsensegmb outgmb hold 0

* wiring of the drawn core on each op-amp output, then the added load
cwire1 vo1 0 350f
cwire2 vo2 0 350f
cload1 vo1 0 0
cload2 vo2 0 0

* estimated wire loads on the inner nets of the drawn cells, as the schematic has none
cw_xop1_d1 xop1.d1 0 3f
cw_xop1_n1 xop1.n1 0 5f
cw_xota1_da xota1.da 0 4f
cw_xota1_db xota1.db 0 3f
cw_xota1_dc xota1.dc 0 4f
cw_xota1_tail xota1.tail 0 3f
cw_xop2_d1 xop2.d1 0 3f
cw_xop2_n1 xop2.n1 0 5f
cw_xota2_da xota2.da 0 4f
cw_xota2_db xota2.db 0 3f
cw_xota2_dc xota2.dc 0 4f
cw_xota2_tail xota2.tail 0 3f
"""

# 1/A of each op-amp from its own input and output nets, so the DC feedback path needs no correction
INVERSE = {1: "(v(inp1) - v(inn1))/v(vo1)", 2: "(v(vcm) - v(inn2))/v(vo2)"}
OTA_GAIN = {1: "i(vsense1a)/(v(vo1) - v(vcm_ref))", 2: "i(vsense2a)/(v(vo2) - v(vcm_ref))"}
# The resistor-connected OTAs source -g times their node voltage; gmb sinks gm times bp from hp.
CONDUCTANCE = {"gmr": ("vdrivegmr", "-i(vdrivegmr)/(v(nodegmr) - v(vcm))"),
               "gma": ("vdrivegma", "-i(vdrivegma)/(v(nodegma) - v(vcm))"),
               "gmb": ("vdrivegmb", "-i(vsensegmb)/(v(nodegmb) - v(vcm))")}


def block_deck(header, netlist, loads=LOADS_PF):
    cells = [f".include {ROOT / 'cells' / name}.spice" for name in ("opamp", "ota", "ota_dual")]
    bias = rooted((ROOT / "benches/lib/bias_dac.inc").read_text()).strip()
    lines = ["* tau_b sweep, op-amp and OTA blocks", f".include {header}", f".include {netlist}", *cells,
             BLOCK.format(bias=bias), ".control"]
    for index, load in enumerate(loads):
        lines += [f"alter cload1 = {farads(load)}", f"alter cload2 = {farads(load)}"]
        for amp in (1, 2):
            lines += [f"alter vdrive{amp} acmag=1",
                      f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", f"let low_re = real({INVERSE[amp]})", f"let gm = real({OTA_GAIN[amp]})",
                      f'echo "taub_low load={index} amp={amp} re=$&low_re gm=$&gm"',
                      f"ac lin 1 {FIT_HZ:g} {FIT_HZ:g}", f"let inverse = {INVERSE[amp]}",
                      "let fit_re = real(inverse)", "let fit_im = imag(inverse)",
                      f'echo "taub_fit load={index} amp={amp} re=$&fit_re im=$&fit_im"',
                      f"alter vdrive{amp} acmag=0", "destroy all"]
    for name, (source, expression) in CONDUCTANCE.items():
        lines += [f"alter {source} acmag=1", f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}", f"let g = real({expression})",
                  f'echo "taub_ota name={name} g=$&g"', f"alter {source} acmag=0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# logs

def checked(log):
    """The log's lines; a failed measure or an error line fails, whatever the exit code said."""
    lines = [line.strip() for line in log.splitlines()]
    for line in lines:
        if trim.FAILED.match(line) or trim.BROKEN.match(line) or re.match(r"(?i)^error", line):
            raise SweepError(f"ngspice: {line[:120]}")
    return lines


def once(found, key, value, what):
    if key in found:
        raise SweepError(f"{what} printed twice")
    found[key] = value


def matched(lines, kind):
    """The lines of one kind; a line that starts like one but does not parse fails."""
    hits = []
    for line in lines:
        if line.startswith(kind + " "):
            match = LINES[kind].match(line)
            if not match:
                raise SweepError(f"unreadable line: {line[:120]}")
            hits.append(match)
    return hits


def read_biquad(log, count):
    found = {}
    for match in matched(checked(log), "taub_biquad"):
        once(found, int(match[1]), tuple(float(match[group]) for group in range(2, 6)), f"biquad load {match[1]}")
    missing = [index for index in range(count) if index not in found]
    if missing or len(found) != count:
        raise SweepError(f"biquad: no figures for load {missing or sorted(set(found) - set(range(count)))}")
    return found


def opamp_fit(low_re, fit_re, fit_im, frequency=FIT_HZ):
    """B, tau_b and A0 from 1/A at a low frequency and at the fit frequency.

    With A = A0/((1 + s/p1)(1 + s tau)) and B = A0 p1, Re(1/A) = 1/A0 - w^2 tau/B and Im(1/A) = w/B (1 + B tau/A0),
    so the low-frequency Re(1/A) is taken as 1/A0 and removed before tau is read; left in, it would shift tau by -B/(A0 w^2).
    """
    omega = 2 * math.pi * frequency
    if not (fit_im > 0):
        raise SweepError(f"Im(1/A) = {fit_im:g} at {frequency:g} Hz: no integrator")
    if not (low_re > 0):
        raise SweepError(f"Re(1/A) = {low_re:g} at {LOW_HZ:g} Hz: no finite positive DC gain")
    bandwidth = omega / fit_im
    return bandwidth, (low_re - fit_re) * bandwidth / omega ** 2, 1 / low_re


def read_block(log, count):
    lines = checked(log)
    low, fit, ota = {}, {}, {}
    for kind, found, frequency in (("taub_low", low, LOW_HZ), ("taub_fit", fit, FIT_HZ)):
        for match in matched(lines, kind):
            once(found, (int(match[1]), int(match[2])), (float(match[3]), float(match[4])),
                 f"op-amp {match[2]} load {match[1]} at {frequency:g} Hz")
    for match in matched(lines, "taub_ota"):
        once(ota, match[1], float(match[2]), match[1])
    wanted = {(index, amp) for index in range(count) for amp in (1, 2)}
    if set(low) != wanted or set(fit) != wanted:
        raise SweepError(f"op-amp block: no figures for (load, op-amp) {sorted(wanted - (set(low) & set(fit)))}")
    if set(ota) != set(CONDUCTANCE):
        raise SweepError(f"OTA runs: missing {sorted(set(CONDUCTANCE) - set(ota))}")
    for name, value in ota.items():
        if not (value > 0):
            raise SweepError(f"{name} = {value:g} S")
    rows = {}
    for index in range(count):
        row = {}
        for amp in (1, 2):
            low_re, gm = low[index, amp]
            if not (gm > 0):
                raise SweepError(f"int{amp} OTA gm = {gm:g} S at load {index}")
            row[f"b{amp}"], row[f"tau{amp}"], row[f"a0_{amp}"] = opamp_fit(low_re, *fit[index, amp])
            row[f"gm_o{amp}"] = gm
        rows[index] = row | ota
    return rows


def points(biquad_log, block_log, modelled, loads=LOADS_PF):
    """One row of COLUMNS per load, in the order of loads; modelled holds the model's (f0, q) in the same order."""
    biquad = read_biquad(biquad_log, len(loads))
    block = read_block(block_log, len(loads))
    if len(modelled) != len(loads):
        raise SweepError(f"the model gave {len(modelled)} points for {len(loads)} loads")
    rows = []
    for index, load in enumerate(loads):
        f0, q, gain, peak = biquad[index]
        rows.append({"load_pf": float(load), "f0_hz": f0, "q": q, "gain1k_db": gain, "peak_db": peak} | block[index]
                    | {"model_f0_hz": modelled[index][0], "model_q": modelled[index][1]})
    return rows


def write_points(path, rows):
    lines = [" ".join(COLUMNS)] + [" ".join(f"{row[name]:.9g}" for name in COLUMNS) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise SweepError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}: line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: line {number} holds {' '.join(fields)}")
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two loads")
    if [row["load_pf"] for row in rows] != sorted(row["load_pf"] for row in rows) or rows[0]["load_pf"] != 0:
        raise SweepError(f"{path}: the loads must rise from 0 pF")
    return rows


def unclean(row):
    """Why a point is no longer a clean low-pass, or an empty string."""
    if abs(row["gain1k_db"]) > GAIN_LIMIT_DB:
        return f"1 kHz gain {row['gain1k_db']:.2f} dB"
    if row["peak_db"] - row["gain1k_db"] > PEAK_LIMIT_DB:
        return f"peak {row['peak_db'] - row['gain1k_db']:.1f} dB above the 1 kHz gain"
    return ""


def clean_part(rows):
    """The loads up to the first unclean one, and that one's load and reason (None when every load is clean)."""
    for index, row in enumerate(rows):
        reason = unclean(row)
        if reason:
            if index == 0:
                raise SweepError(f"the unloaded biquad is not a clean low-pass: {reason}")
            return rows[:index], (row["load_pf"], reason)
    return rows, None


# op-amp poles alone: D(s) = s^2 (1 + s tau1)(1 + s tau2) + s (gmb/gma) A_G1 B1 (1 + s tau2) + A_G1 A_G2 B1 B2

def parameters(row):
    return {"b1": row["b1"], "b2": row["b2"], "tau1": row["tau1"], "tau2": row["tau2"],
            "a_g1": row["gm_o1"] / row["gmr"], "a_g2": row["gm_o2"] / row["gma"], "k": row["gmb"] / row["gma"],
            "a0_1": row["a0_1"], "a0_2": row["a0_2"], "gm_o1": row["gm_o1"], "gm_o2": row["gm_o2"],
            "gmr": row["gmr"], "gma": row["gma"], "gmb": row["gmb"], "load_f": row["load_pf"] * 1e-12}


def omega0(p):
    return math.sqrt(p["a_g1"] * p["a_g2"] * p["b1"] * p["b2"])


def ideal_q(p):
    return math.sqrt(p["a_g2"] * p["b2"] / (p["a_g1"] * p["b1"])) / p["k"]


def coefficients(p):
    """D(s) from s^4 down to s^0."""
    damping = p["k"] * p["a_g1"] * p["b1"]
    return [p["tau1"] * p["tau2"], p["tau1"] + p["tau2"], 1 + damping * p["tau2"], damping, omega0(p) ** 2]


def evaluate(polynomial, s):
    value = 0j
    for coefficient in polynomial:
        value = value * s + coefficient
    return value


def lowpass(p, frequency):
    return omega0(p) ** 2 / evaluate(coefficients(p), 2j * math.pi * frequency)


def bench_f0_q(p, start=PHASE_START_HZ, reference=REFERENCE_HZ):
    """f0 and q as f0_phase.inc reads them: where the phase has turned 90 degrees from its start value, and |H(f0)|/|H(reference)|."""
    steps_per_decade = 400
    previous_f, previous_h = start, lowpass(p, start)
    turned = 0.0
    for step in range(1, 7 * steps_per_decade + 1):
        frequency = start * 10 ** (step / steps_per_decade)
        response = lowpass(p, frequency)
        change = cmath.phase(response / previous_h)
        if turned + change <= -math.pi / 2:
            low, high = previous_f, frequency
            for _ in range(60):
                middle = math.sqrt(low * high)
                if turned + cmath.phase(lowpass(p, middle) / previous_h) <= -math.pi / 2:
                    high = middle
                else:
                    low = middle
            f0 = math.sqrt(low * high)
            return f0, abs(lowpass(p, f0)) / abs(lowpass(p, reference))
        turned += change
        previous_f, previous_h = frequency, response
    raise SweepError("the lp phase of D(s) never turns 90 degrees")


def dominant_pole(p, steps=40):
    """The root of D(s) in the upper half-plane that grows out of the ideal pole, followed by Newton steps as tau rises from 0."""
    w0, q = omega0(p), ideal_q(p)
    root = complex(-w0 / (2 * q), w0 * math.sqrt(max(0.0, 1 - 1 / (4 * q * q))))
    if root.imag == 0:
        raise SweepError(f"Q = {q:.3g}: the ideal poles are real")
    for step in range(1, steps + 1):
        scaled = p | {"tau1": p["tau1"] * step / steps, "tau2": p["tau2"] * step / steps}
        polynomial = coefficients(scaled)
        slope = [coefficient * (len(polynomial) - 1 - power) for power, coefficient in enumerate(polynomial[:-1])]
        for _ in range(50):
            correction = evaluate(polynomial, root) / evaluate(slope, root)
            root -= correction
            if abs(correction) < 1e-13 * abs(root):
                break
        else:
            raise SweepError("the dominant pole does not converge")
    return root


def pole_f0_q(p):
    root = dominant_pole(p)
    if root.real >= 0:
        raise SweepError(f"the dominant pole {root:.4g} of D(s) is unstable")
    return abs(root) / (2 * math.pi), abs(root) / (-2 * root.real)


# small-signal model with the summing-node poles

def model_points(folder, header, netlist, vdd, loads=LOADS_PF):
    """(f0 in Hz, q) of the small-signal model of benches/model.py at every load, in the order of loads.

    The blocks are measured once, unloaded, and both op-amps are refitted with each load on their outputs.
    """
    found = []
    try:
        parameters = model.measure(folder, header, netlist, vdd)
        for load in loads:
            opamps = model.loaded_opamps(folder, header, netlist, vdd, load * 1e-12, parameters["balance"])
            f0, q = (float(value) for value in model.phase_f0_q(model.with_opamps(parameters, opamps)))
            if not (math.isfinite(f0) and math.isfinite(q) and f0 > 0 and q > 0):
                raise SweepError(f"model at {load:g} pF: f0 {f0:g} Hz and q {q:g}")
            found.append((f0, q))
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"model: {error}") from None
    return found


# closed-form terms (section 3.5 and appendix C of the thesis)

def thesis_errors(p):
    """Equations 3.20 and 3.21 as printed, as fractions: the errors of 1/w0 and 1/Q."""
    # C3.11 as printed has gmb/gma where 3.14 and C3.6 give gma/gmb, in both of its places; 3.21 carries the right ratio.
    k, tau_sum = p["k"], p["tau1"] + p["tau2"]
    product = 1 + p["a_g1"] * p["b1"] * p["tau1"] * (p["a_g2"] * p["b2"] * p["tau2"] - k)
    if product <= 0:
        raise SweepError("equation 3.20 has no real root here")
    root = math.sqrt(product)
    return root - 1, (1 - p["a_g2"] * p["b2"] * tau_sum / k) / root - 1


def thesis_shifts(p):
    """The pole shifts of C3.10 and C3.11: w_on = w0/(1 + d_w0) and Q_n = Q/(1 + d_Q) (C3.12, C3.14)."""
    error_f0, error_q = thesis_errors(p)
    return 1 / (1 + error_f0) - 1, 1 / (1 + error_q) - 1


def pole_terms(p):
    """First-order terms of the pole's w0 and Q; the thesis' equations read with their sign reversed."""
    damping, feedback = p["k"] * p["a_g1"] * p["b1"], p["a_g2"] * p["b2"] / p["k"]
    return ({"+(gmb/gma) A_G1 B1 tau1/2": damping * p["tau1"] / 2},
            {"+(gma/gmb) A_G2 B2 (tau1+tau2)": feedback * (p["tau1"] + p["tau2"]),
             "-(gmb/gma) A_G1 B1 tau1/2": -damping * p["tau1"] / 2})


def bench_terms(p):
    """First-order terms of f0 and q as this sweep measures them (90-degree point, gain there over the 1 kHz gain).

    D(jw) carries the factor (1 + jw tau1)(1 + jw tau2) beyond the thesis' quadratic C3.6. Its phase moves the 90-degree
    point by -w0 (tau1 + tau2)/(2Q) from the pole, so tau1 drops out of f0 and the sign of the f0 term turns.
    """
    damping, feedback = p["k"] * p["a_g1"] * p["b1"], p["a_g2"] * p["b2"] / p["k"]
    return ({"-(gmb/gma) A_G1 B1 tau2/2": -damping * p["tau2"] / 2},
            {"+(gma/gmb) A_G2 B2 (tau1+tau2)": feedback * (p["tau1"] + p["tau2"]),
             "+(gmb/gma) A_G1 B1 tau2/2": damping * p["tau2"] / 2})


def first_order(terms):
    f0_terms, q_terms = terms
    return sum(f0_terms.values()), sum(q_terms.values())


def holds_up_to(p, exact, linear, share=HOLD_SHARE, top=0.5, steps=500):
    """The largest w0*tau (tau1 = tau2 = tau) up to which linear() stays within share of exact()'s shift, for f0 and for q."""
    w0 = omega0(p)
    base = exact(p | {"tau1": 0.0, "tau2": 0.0})
    limits = [None, None]
    reached = 0.0
    for step in range(1, steps + 1):
        x = top * step / steps
        scaled = p | {"tau1": x / w0, "tau2": x / w0}
        try:
            values = exact(scaled)
        except SweepError:
            break
        shifts = [values[0] / base[0] - 1, values[1] / base[1] - 1]
        for which, (shift, estimate) in enumerate(zip(shifts, linear(scaled))):
            if limits[which] is None and abs(estimate - shift) > share * abs(shift):
                limits[which] = reached
        if None not in limits:
            break
        reached = x
    return tuple(reached if limit is None else limit for limit in limits)


def agrees_up_to(items, which, share=HOLD_SHARE):
    """The largest w0*tau up to which every transistor shift stays within share of the first-order one, or None."""
    reached = None
    for item in items[1:]:
        measured, estimate = item["shift"]["transistor"][which], item["shift"]["bench"][which]
        if abs(measured - estimate) > share * abs(measured):
            break
        reached = item["w0tau"]
    return reached


def slope_ratio(items, which, limit, reference="bench"):
    """Least-squares ratio of the transistor shifts to the reference ones, over the loads with |w0 tau| up to limit."""
    pairs = [(item["shift"]["transistor"][which], item["shift"][reference][which])
             for item in items[1:] if abs(item["w0tau"]) <= limit]
    if not pairs:
        raise SweepError(f"no load with |w0 tau| up to {limit:.3f}")
    return sum(measured * estimate for measured, estimate in pairs) / sum(estimate * estimate for _, estimate in pairs)


# record

# shift name, the figures it is taken from, its label in the tables
SHIFTS = (("transistor", "transistor", "tr"), ("model", "model", "model"), ("exact", "exact", "exact"),
          ("bench", "bench_f0_q", "first"), ("thesis", "thesis_f0_q", "thesis"))
COMPARED = ("model", "exact", "thesis")


def derived(rows):
    """D(s) figures per load, and every shift from the unloaded point."""
    out = []
    for row in rows:
        p = parameters(row)
        out.append({"p": p, "row": row, "w0tau": omega0(p) * (p["tau1"] + p["tau2"]) / 2,
                    "ratio_322": p["a_g2"] * p["b2"] * (p["tau1"] + p["tau2"]) / p["k"],
                    "exact": bench_f0_q(p), "pole": pole_f0_q(p), "thesis": thesis_shifts(p),
                    "bench": first_order(bench_terms(p)),
                    "transistor": (row["f0_hz"], row["q"]), "model": (row["model_f0_hz"], row["model_q"])})
    # B moves by up to 1% with the load, so each closed form scales the ideal w0 and Q of its own load.
    for item in out:
        ideal = (omega0(item["p"]) / (2 * math.pi), ideal_q(item["p"]))
        for name in ("bench", "thesis"):
            item[f"{name}_f0_q"] = tuple(ideal[i] * (1 + item[name][i]) for i in (0, 1))
    for item in out:
        item["shift"] = {name: tuple(item[key][i] / out[0][key][i] - 1 for i in (0, 1))
                         for name, key, _ in SHIFTS}
    return out


def table(header, body):
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip() for line in [header, *body]]


def percent(value):
    return f"{100 * value:+.2f}"


def shift_table(items, which, prefix):
    """One figure's shifts, and the transistor shift less each of the others."""
    header = ["load_pf", "w0tau", *(f"{prefix}_{label}" for _, _, label in SHIFTS)]
    header += [f"{prefix}_tr-{label}" for name, _, label in SHIFTS if name in COMPARED]
    body = []
    for item in items:
        shift = item["shift"]
        body.append([f"{item['row']['load_pf']:g}", f"{item['w0tau']:+.4f}",
                     *(percent(shift[name][which]) for name, _, _ in SHIFTS),
                     *(percent(shift["transistor"][which] - shift[name][which]) for name in COMPARED)])
    return table(header, body)


def corner_section(corner, where, simulated, rows):
    clean, stop = clean_part(rows)
    if len(clean) < MIN_CLEAN:
        raise SweepError(f"{corner}: only {len(clean)} loads give a clean low-pass, {MIN_CLEAN} are needed")
    items = derived(clean)
    p = items[0]["p"]
    lines = [f"corner {corner} ({where}), {simulated}", ""]
    conductances = ", ".join(f"{name} {p[name] * 1e6:.3f} uS" for name in ("gm_o1", "gm_o2", "gmr", "gma", "gmb"))
    lines.append(f"Unloaded, A_G1 is {p['a_g1']:.4f}, A_G2 {p['a_g2']:.4f} and gmb/gma {p['k']:.4f} ({conductances}), "
                 f"so the ideal biquad has f0 {omega0(p) / (2 * math.pi) / 1e3:.3f} kHz and Q {ideal_q(p):.4f}.")
    lines.append("")
    body = []
    for item in items:
        params, row, modelled = item["p"], item["row"], item["model"]
        body.append([f"{row['load_pf']:g}", f"{params['tau1'] * 1e9:.1f}", f"{params['tau2'] * 1e9:.1f}",
                     f"{params['b1'] / 1e6:.4f}", f"{params['b2'] / 1e6:.4f}", f"{params['a0_1']:.0f}", f"{params['a0_2']:.0f}",
                     f"{item['w0tau']:+.4f}", f"{item['ratio_322']:+.4f}", f"{row['f0_hz'] / 1e3:.3f}", f"{row['q']:.4f}",
                     f"{item['exact'][0] / 1e3:.3f}", f"{item['exact'][1]:.4f}",
                     f"{item['pole'][0] / 1e3:.3f}", f"{item['pole'][1]:.4f}",
                     f"{modelled[0] / 1e3:.3f}", f"{modelled[1]:.4f}"])
    lines += table(["load_pf", "tau1_ns", "tau2_ns", "B1_Mrad", "B2_Mrad", "A0_1", "A0_2", "w0tau", "eq322",
                    "f0_khz", "q", "exact_f0_khz", "exact_q", "pole_f0_khz", "pole_q", "model_f0_khz", "model_q"], body)
    lines += ["", "Shifts of f0 from the unloaded point, in percent:", *shift_table(items, 0, "df0")]
    lines += ["", "Shifts of q from the unloaded point, in percent:", *shift_table(items, 1, "dq")]
    lines.append("")
    bias = p["b1"] / (p["a0_1"] * (2 * math.pi * FIT_HZ) ** 2)
    lines.append(f"With 1/A0 left in the fit, tau_b1 would read {bias * 1e9:.2f} ns low. The tables hold the corrected tau.")
    bench_f0, bench_q = holds_up_to(p, bench_f0_q, lambda scaled: first_order(bench_terms(scaled)))
    pole_f0, pole_q = holds_up_to(p, pole_f0_q, lambda scaled: first_order(pole_terms(scaled)))
    lines.append(f"The first-order bench terms stay within {HOLD_SHARE:.0%} of the exact shift up to w0 tau = {bench_f0:.3f} "
                 f"for f0 and {bench_q:.3f} for q, the pole terms up to {pole_f0:.3f} and {pole_q:.3f} (tau1 = tau2).")
    for which, name, limit in ((0, "f0", bench_f0), (1, "q", bench_q)):
        reached = agrees_up_to(items, which)
        where = f"up to w0 tau = {reached:+.3f}" if reached is not None else "at no load"
        lines.append(f"The transistor {name} shift stays within {HOLD_SHARE:.0%} of the first-order terms {where}, "
                     f"and its slope is {slope_ratio(items, which, limit):.2f} of theirs where they hold.")
    lines += model_lines(items)
    if stop:
        lines.append(f"At {stop[0]:g} pF the filter is no longer a clean low-pass ({stop[1]}), "
                     "so that load and any larger one are left out.")
    else:
        lines.append(f"Every load up to {rows[-1]['load_pf']:g} pF gives a clean low-pass.")
    return lines


def model_lines(items):
    """How far the model sits from the transistors unloaded, and how its shifts follow theirs."""
    offset = [items[0]["model"][which] / items[0]["transistor"][which] - 1 for which in (0, 1)]
    lines = [f"Unloaded, the model's f0 is {percent(offset[0])}% and its q {percent(offset[1])}% off the transistors'."]
    model_f0, model_q, exact_f0, exact_q = (
        100 * max(abs(item["shift"]["transistor"][which] - item["shift"][reference][which]) for item in items)
        for reference in ("model", "exact") for which in (0, 1))
    ratio_f0, ratio_q = (slope_ratio(items, which, math.inf, "model") for which in (0, 1))
    lines.append(f"Up to {items[-1]['row']['load_pf']:g} pF, the transistor shifts stay within {model_f0:.2f} (f0) and "
                 f"{model_q:.2f} (q) percentage points of the model's, against {exact_f0:.2f} and {exact_q:.2f} for D(s). "
                 f"Their slopes are {ratio_f0:.2f} (f0) and {ratio_q:.2f} (q) of the model's.")
    return lines


TERMS = """\
First-order terms in tau_b. Here k = gmb/gma, w0 = sqrt(A_G1 A_G2 B1 B2) and Q = sqrt(A_G2 B2/(A_G1 B1))/k, so that
k A_G1 B1 = w0/Q and A_G2 B2/k = Q w0. Equations 3.20 and 3.21 of the thesis (section 3.5, appendix C3) give the errors
of 1/w0 and 1/Q, so as pole shifts they read with the opposite sign. This sweep reads f0 at the 90-degree point of the
lp phase and q as the gain there over the 1 kHz gain (the sign-off benches read f0 at bp's peak instead), where the
factor (1 + s tau1)(1 + s tau2) of D(s) adds phase of its own.

  pole f0   {pole_f0}
  pole Q    {pole_q}
  bench f0  {bench_f0}
  bench q   {bench_q}

tau and B come from the op-amp block fit at 50 kHz and A0 from 1/A at 10 Hz. w0tau is w0 (tau1 + tau2)/2, and eq322 is
(gma/gmb) A_G2 B2 (tau1 + tau2), which equation 3.22 wants far below 1. f0_khz and q are the transistors', exact is the
lp response of D(s) measured as this sweep does, and pole is its dominant pole. Among the shifts, tr stands for the
transistors, first for the bench terms above and thesis for equations 3.20 and 3.21 as pole shifts (C3.10 and C3.11).

model is the small-signal model of benches/model.py (phase_f0_q), measured as this sweep does. It solves the nodes hp,
bp and vcm_ref with their own conductance and capacitance, each OTA with its pole and each op-amp as
B (1 + s tau_z)/((s + B/A0)(1 + s tau_p)), so it holds the summing-node poles that D(s) leaves out. Its blocks are
measured once at each corner, unloaded, and both op-amps are refitted at code 7 with each load on their outputs. The
model's tau_b is tau_p - tau_z of that fit. The op-amp's nulling resistor places a zero below its second pole, so tau_b
is negative when unloaded. The model's blocks are the schematic cells with the extracted wiring of the four main nets
(iin, bp_node, xint1_vo and xint2_vo), while the transistor f0 and q come from the extracted core.
"""


def terms_text():
    probe = {"b1": 1.0, "b2": 1.0, "tau1": 0.0, "tau2": 0.0, "a_g1": 1.0, "a_g2": 1.0, "k": 1.0}
    names = [" ".join(part) for part in (*pole_terms(probe), *bench_terms(probe))]
    return TERMS.format(pole_f0=names[0], pole_q=names[1], bench_f0=names[2], bench_q=names[3])


def corner_where(header):
    """'1.2 V, 27 C' from a run's header.spice."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise SweepError(f"{header}: {error}") from None
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", text)
    temp = re.search(r"(?m)^\.temp (\S+)$", text)
    if not (vdd and temp):
        raise SweepError(f"{header} sets no vdd or temperature")
    return f"{float(vdd[1]):g} V, {float(temp[1]):g} C"


def record(run, corners, command):
    simulated = None
    sections = []
    for corner in corners:
        folder = Path(run) / "spec" / "taub" / corner
        try:
            cells = mismatch_record.netlists(folder / "cells.spice")
        except mismatch_record.RecordError as error:
            raise SweepError(str(error)) from None
        simulated = simulated or cells
        sections += ["", *corner_section(corner, corner_where(folder / "header.spice"), cells, read_points(folder / POINTS))]
    return "\n".join([f"# generated by {command}, {simulated}", "", *terms_text().splitlines(), *sections]) + "\n"


SECTION = re.compile(r"^corner (\S+) \(")
SHIFT_HEADERS = (["load_pf", "w0tau", "df0_tr"], ["load_pf", "w0tau", "dq_tr"])


def section_corner(line):
    match = SECTION.match(line)
    return match[1] if match else None


def read_record(path, corner="tt"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error}") from None
    return read_record_text(text, corner, path)


def read_shift_table(lines, start, path):
    header = lines[start].split()
    found = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: unreadable row {line.strip()[:80]!r}") from None
        if len(values) != len(header):
            raise SweepError(f"{path}: a row of {len(values)} fields under {len(header)} columns")
        found.append(dict(zip(header, values)))
    return found


def read_record_text(text, corner="tt", path="the record"):
    """The f0 and q shift tables of one corner of a record, merged into one dict of floats (percent, w0tau) per load."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise SweepError(f"{path}: no generated-by line")
    starts = [index for index, line in enumerate(lines) if section_corner(line) == corner]
    if len(starts) != 1:
        raise SweepError(f"{path}: {len(starts)} sections for corner {corner}")
    following = lines[starts[0] + 1:]
    ends = [index for index, line in enumerate(following) if section_corner(line)]
    following = following[:ends[0]] if ends else following
    tables = []
    for wanted in SHIFT_HEADERS:
        headers = [index for index, line in enumerate(following) if line.split()[:3] == wanted]
        if len(headers) != 1:
            raise SweepError(f"{path}: {len(headers)} tables headed {' '.join(wanted)} for corner {corner}")
        tables.append(read_shift_table(following, headers[0], path))
    f0_rows, q_rows = tables
    if len(f0_rows) < 2:
        raise SweepError(f"{path}: fewer than two loads for corner {corner}")
    if [(row["load_pf"], row["w0tau"]) for row in f0_rows] != [(row["load_pf"], row["w0tau"]) for row in q_rows]:
        raise SweepError(f"{path}: the f0 and q shift tables of corner {corner} hold different loads")
    return [f0_row | q_row for f0_row, q_row in zip(f0_rows, q_rows)]


# commands

def tag(load):
    return f"{load:g}pf".replace(".", "p")


def sweep(folder, header, netlist, vdd):
    # Measure errors can reach stderr, so the whole log is read, not only what simulate() returns.
    trim.simulate(folder, "taub_biquad", biquad_deck(header, netlist))
    trim.simulate(folder, "taub_block", block_deck(header, netlist))
    modelled = model_points(folder, header, netlist, vdd)
    rows = points((folder / "taub_biquad.log").read_text(), (folder / "taub_block.log").read_text(), modelled)
    write_points(folder / POINTS, rows)
    clean, stop = clean_part(rows)
    if len(clean) < MIN_CLEAN:
        raise SweepError(f"only {len(clean)} loads give a clean low-pass, {MIN_CLEAN} are needed")
    return rows, clean, stop


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "record":
        parser = argparse.ArgumentParser(prog="taub_sweep.py record", description="the committed record from a finished sweep")
        parser.add_argument("--run", required=True, help="the folder given to signoff sim --out")
        parser.add_argument("--corners", required=True)
        parser.add_argument("--command", required=True, help="what generated the run, for the first line")
        parser.add_argument("--out", required=True)
        args = parser.parse_args(argv[1:])
        try:
            text = record(args.run, args.corners.split(","), args.command)
        except SweepError as error:
            print(f"taub_sweep: {error}", file=sys.stderr)
            return 1
        Path(args.out).write_text(text)
        print(text, end="")
        return 0
    if argv:
        print(f"taub_sweep: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header, netlist, vdd = trim.environment()
    except KeyError as missing:
        print(f"taub_sweep: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"taub_sweep: SIGNOFF_VDD: {error}", file=sys.stderr)
        return 2
    try:
        rows, clean, stop = sweep(folder, header, netlist, vdd)
    except (SweepError, ValueError) as error:
        print(f"taub_sweep: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"f0_khz_{tag(row['load_pf'])} = {row['f0_hz'] / 1e3:.4f}")
        print(f"q_{tag(row['load_pf'])} = {row['q']:.5f}")
        print(f"tau_b1_ns_{tag(row['load_pf'])} = {row['tau1'] * 1e9:.2f}")
        print(f"tau_b2_ns_{tag(row['load_pf'])} = {row['tau2'] * 1e9:.2f}")
        print(f"model_f0_khz_{tag(row['load_pf'])} = {row['model_f0_hz'] / 1e3:.4f}")
        print(f"model_q_{tag(row['load_pf'])} = {row['model_q']:.5f}")
    print(f"clean_loads = {len(clean)}")
    if stop:
        print(f"taub_sweep: {stop[0]:g} pF is no longer a clean low-pass ({stop[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
