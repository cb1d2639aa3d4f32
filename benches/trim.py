"""Trim search: bisection on f0(code) in one ngspice session, then the code nearest 50 kHz."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pole_pair

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 50e3
NOMINAL = 7
TOP = 15
# Four halvings of 0 to 15 leave the two codes around the target, and code 15 is run only when every code is low.
MOST_CODES = 6
ABOVE = ("ota", "biquad")
# 100 points a decade, as f0q.inc wants, from 1 kHz (its reference) to 200 kHz (past the bp peak at every code)
SWEEP = "ac dec 100 1k 200k"
# lp's pole pair at the chosen code, fitted with a third pole from f0/2.5 to 2.5 f0 (benches/pole_pair.py)
FIT_SWEEP = "ac dec 100 20k 125k"
FIT_FILE = "pole_fit.txt"
FITTED = re.compile(r"^pole_fit code=(\S+)$", re.M)
POINT = re.compile(r"^trim_point code=(\S+) f0=(\S+) q=(\S+)$")
FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!", re.I)
BROKEN = re.compile(r"^\s*(error(?!:\s+measure)|fatal|.*timestep too small|.*simulation\(s\) aborted)", re.I)


def circuit(header, netlist):
    """Models, the listed cells as signoff gives them, the levels above them, and the AC circuit of the benches."""
    text = (ROOT / "benches/lib/ac_circuit.inc").read_text()
    text = re.sub(r"(?m)^\.include (benches/\S+)$", lambda match: f".include {ROOT / match[1]}", text)
    lines = [f".include {header}", f".include {netlist}"]
    # Only the levels above the listed cells: the netlist brings the core as drawn and extracted.
    lines += [f".include {ROOT / 'cells' / name}.spice" for name in ABOVE]
    return lines + [text]


def pins(code, vdd):
    return [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def supply(vdd):
    """Moves every {vdd} source of the deck, and puts the pins of code $code on the new supply."""
    return [f"alterparam vdd={vdd}", "reset", f"set supply = {vdd}"]


def code_pins():
    """The trim pins of code $code, on supply $supply."""
    lines = [f"let bit{bit} = floor($code/{2 ** bit}) - 2*floor($code/{2 ** (bit + 1)})" for bit in range(4)]
    lines += [f"let pin{bit} = bit{bit}*$supply" for bit in range(4)]
    return lines + [f"alter vtrim{bit} dc=$&pin{bit}" for bit in range(4)]


def point(label="trim_point"):
    """f0 and q at code $code on supply $supply; leaves the f0 in $f0val."""
    return [*code_pins(), "op", SWEEP, (ROOT / "benches/lib/f0q.inc").read_text().rstrip(),
            f'echo "{label} code=$code f0=$&f0 q=$&q"', 'set f0val = "$&f0"', "destroy all"]


def bisection(target=TARGET_HZ, measure=point):
    """Smallest code whose f0 reaches the target, halving 0 to 15 from the nominal code; code 15 is run when no
    code reached it. $below and $above end as the two codes around the target, $chosen as the nearer."""
    remember = lambda side: [f'set {side} = "$code"', f'set f0{side} = "$f0val"']
    lines = ["set low = 0", f"set high = {TOP}", "set reached = 0", "set below = -1",
             "while $low lt $high", "let middle = floor(($low + $high)/2)", 'set code = "$&middle"', *measure(),
             f"if $f0val ge {target:g}", 'set high = "$code"', "set reached = 1", *remember("above"), "else",
             "let next = $code + 1", 'set low = "$&next"', *remember("below"), "end", "end",
             "if $reached eq 0", f"set code = {TOP}", *measure(), *remember("above"), "end"]
    # ties go to the lower code, as in nearest()
    lines += ['set chosen = "$above"', "if $below ge 0", f"let gap_below = abs($f0below - {target:g})",
              f"let gap_above = abs($f0above - {target:g})", "if gap_below le gap_above", 'set chosen = "$below"',
              "end", "end", "destroy all"]
    return lines


def pole_fit():
    """lp at the chosen code over the fit band, written to FIT_FILE."""
    return ['set code = "$chosen"', *code_pins(), "op", FIT_SWEEP, "let hfit = i(vsense)/1u", f"wrdata {FIT_FILE} hfit",
            'echo "pole_fit code=$code"', "destroy all"]


def deck(header, netlist, vdd, fit=False):
    lines = ["* trim search", *circuit(header, netlist), ".control", f"set supply = {vdd}", *bisection(),
             *(pole_fit() if fit else []), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def points(log, label="trim_point"):
    """Code to (f0, q) from the run's log; a code whose measure failed is left out."""
    found, failed = {}, False
    pattern = re.compile(rf"^{label} code=(\S+) f0=(\S+) q=(\S+)$")
    for line in log.splitlines():
        if BROKEN.match(line):
            raise ValueError(f"ngspice: {line.strip()}")
        if FAILED.match(line):
            failed = True
            continue
        match = pattern.match(line.strip())
        if match:
            code = float(match[1])
            if code != int(code) or not 0 <= code <= TOP:
                raise ValueError(f"code {match[1]} is no trim code")
            code = int(code)
            if code in found:
                raise ValueError(f"code {code} printed twice")
            if not failed:
                found[code] = (float(match[2]), float(match[3]))
            failed = False
    return found


def nearest(found, target=TARGET_HZ):
    if not found:
        raise ValueError("no code gave an f0")
    return min(sorted(found), key=lambda code: abs(found[code][0] - target))


def bracketed(found, target=TARGET_HZ):
    """The code nearest the target, after checking that the codes run are few, rise with the code, and hold
    the two codes around the target (or an end of the range)."""
    if len(found) > MOST_CODES:
        raise ValueError(f"{len(found)} codes run, more than {MOST_CODES}")
    codes = sorted(found)
    if any(found[later][0] <= found[earlier][0] for earlier, later in zip(codes, codes[1:])):
        raise ValueError("f0 does not rise with the code: " + ", ".join(f"{code}: {found[code][0]:.0f}" for code in codes))
    low = [code for code in codes if found[code][0] < target]
    high = [code for code in codes if found[code][0] >= target]
    if not (high and high[0] == 0) and not (low and low[-1] == TOP) and not (low and high and high[0] == low[-1] + 1):
        raise ValueError(f"the codes run ({codes}) do not hold the two around {target:.0f} Hz")
    return nearest(found, target)


def simulate(folder, name, text, timeout=900):
    """Writes NAME.sp in folder, runs ngspice on it and keeps NAME.log; any exit code or error line fails."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    broken = [line.strip() for line in (run.stdout + run.stderr).splitlines() if BROKEN.match(line)]
    if run.returncode or broken:
        raise ValueError(f"ngspice: {broken[0] if broken else f'exit {run.returncode}'}")
    return run.stdout


def fitted_code(log):
    codes = FITTED.findall(log)
    if len(codes) != 1:
        raise ValueError(f"the pole fit ran {len(codes)} times, not once")
    return int(float(codes[0]))


def search(folder, header, netlist, vdd, fit=False):
    """Runs the bisection in folder; returns every code run with its (f0, q), the code nearest the target, and with
    fit the pole pair (f0, Q, real pole) fitted at that code (None without)."""
    log = simulate(folder, "trim", deck(header, netlist, vdd, fit))
    found = points(log)
    if NOMINAL not in found:
        raise ValueError(f"the nominal code {NOMINAL} gave no f0")
    code = bracketed(found)
    if not fit:
        return found, code, None
    fitted = fitted_code(log)
    if fitted != code:
        raise ValueError(f"the pole fit ran at code {fitted}, not at the chosen code {code}")
    return found, code, pole_pair.fit(pole_pair.read(folder / FIT_FILE))


def environment():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist, vdd = environment()
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    try:
        found, code, (pole_f0, pole_q, real_pole) = search(folder, header, netlist, vdd, fit=True)
    except (ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"codes_run = {len(found)}")
    print(f"f0_untrimmed_khz = {found[NOMINAL][0] / 1e3:.4f}")
    print(f"code = {code}")
    print(f"f0_khz = {found[code][0] / 1e3:.4f}")
    print(f"q = {found[code][1]:.5f}")
    print(f"f0_pole_khz = {pole_f0 / 1e3:.4f}")
    print(f"q_pole = {pole_q:.5f}")
    if real_pole is not None:
        print(f"real_pole_khz = {real_pole / 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
