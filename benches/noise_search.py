"""Dynamic range at the trimmed code: the trim search, then .noise of lp at the code it picked (estimate from .noise)."""
import math
import os
import re
import sys
from pathlib import Path

import trim

SIGNAL_RMS = 1e-6 / math.sqrt(2)
LOW_BAND_HZ = 1e3
# The spectrum is integrated here for the band split; its whole-band sum must agree with ngspice's own total.
AGREEMENT = 0.02


def deck(header, netlist, vdd, code):
    lines = ["* lp noise at the trimmed code", *trim.circuit(header, netlist), "hsense nsense 0 vsense 1", ".control"]
    lines += trim.pins(code, vdd)
    lines += ["noise v(nsense) iin dec 20 1 200k 1", "setplot noise1", "wrdata spectrum.txt onoise_spectrum", "setplot noise2",
              "print all > noise_all.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def total(path):
    """onoise_total from ngspice's integrated noise listing, which must be a positive number."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"unreadable line in {path}: {line.strip()[:60]!r}")
        values.setdefault(match[1], match[2])
    if "onoise_total" not in values:
        raise ValueError(f"{path} holds no onoise_total")
    try:
        value = float(values["onoise_total"])
    except ValueError:
        raise ValueError(f"onoise_total is {values['onoise_total']!r}")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"onoise_total is {value}")
    return value


def spectrum(path):
    """Frequency and output noise density pairs written by wrdata; anything else fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} is not a frequency and a density: {line.strip()[:60]!r}")
        if not (math.isfinite(density) and density >= 0 and frequency > 0):
            raise ValueError(f"{path}: line {number} holds {line.strip()[:60]!r}")
        rows.append((frequency, density))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    if any(later <= earlier for (earlier, _), (later, _) in zip(rows, rows[1:])):
        raise ValueError(f"{path}: frequency does not rise")
    return rows


def bands(rows, split=LOW_BAND_HZ):
    """rms noise below and above split, trapezoids on the power density."""
    low = high = 0.0
    for (f1, d1), (f2, d2) in zip(rows, rows[1:]):
        power = 0.5 * (d1 * d1 + d2 * d2) * (f2 - f1)
        if f2 <= split:
            low += power
        else:
            high += power
    return math.sqrt(low), math.sqrt(high)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist, vdd = trim.environment()
    except KeyError as missing:
        print(f"noise_search: {missing} is not set", file=sys.stderr)
        return 2
    try:
        _, code, _ = trim.search(folder, header, netlist, vdd)
        trim.simulate(folder, "noise", deck(header, netlist, vdd, code), timeout=600)
        whole = total(folder / "noise_all.txt")
        low, high = bands(spectrum(folder / "spectrum.txt"))
        if abs(math.hypot(low, high) / whole - 1) > AGREEMENT:
            raise ValueError(f"the spectrum integrates to {math.hypot(low, high):.4g} A against ngspice's {whole:.4g} A")
    except (OSError, ValueError) as error:
        print(f"noise_search: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"dr_db = {20 * math.log10(SIGNAL_RMS / whole):.3f}")
    print(f"noise_na = {whole * 1e9:.4f}")
    print(f"noise_low_na = {low * 1e9:.4f}")
    print(f"noise_high_na = {high * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
