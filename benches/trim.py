"""Trim search: f0 and q at every code in one ngspice session, then the code nearest 50 kHz."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 50e3
NOMINAL = 7
CODES = range(16)
ABOVE = ("ota", "biquad")
# 20 points a decade to 200 kHz find f0 within 0.1% and q within 0.5% on known low-passes, three times faster than the AC bench.
SWEEP = "ac dec 20 10 200k"
POINT = re.compile(r"^trim_point code=(\d+) f0=(\S+) q=(\S+)$")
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


def deck(header, netlist, vdd):
    measure = (ROOT / "benches/lib/f0q.inc").read_text()
    lines = ["* trim search", *circuit(header, netlist), ".control"]
    for code in CODES:
        lines += pins(code, vdd)
        lines += ["op", SWEEP, measure, f'echo "trim_point code={code} f0=$&f0 q=$&q"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def points(log):
    """Code to (f0, q) from the run's log; a code whose measure failed is left out."""
    found, failed = {}, False
    for line in log.splitlines():
        if BROKEN.match(line):
            raise ValueError(f"ngspice: {line.strip()}")
        if FAILED.match(line):
            failed = True
            continue
        match = POINT.match(line.strip())
        if match:
            code = int(match[1])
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


def simulate(folder, name, text, timeout=900):
    """Writes NAME.sp in folder, runs ngspice on it and keeps NAME.log; any exit code or error line fails."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    broken = [line.strip() for line in (run.stdout + run.stderr).splitlines() if BROKEN.match(line)]
    if run.returncode or broken:
        raise ValueError(f"ngspice: {broken[0] if broken else f'exit {run.returncode}'}")
    return run.stdout


def search(folder, header, netlist, vdd):
    """Runs the code sweep in folder; returns every code's (f0, q) and the code nearest the target."""
    found = points(simulate(folder, "trim", deck(header, netlist, vdd)))
    if NOMINAL not in found:
        raise ValueError(f"the nominal code {NOMINAL} gave no f0")
    return found, nearest(found)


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
        found, code = search(folder, header, netlist, vdd)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for each in sorted(found):
        print(f"f0_code{each}_khz = {found[each][0] / 1e3:.4f}")
    print(f"f0_untrimmed_khz = {found[NOMINAL][0] / 1e3:.4f}")
    print(f"code = {code}")
    print(f"f0_khz = {found[code][0] / 1e3:.4f}")
    print(f"q = {found[code][1]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
