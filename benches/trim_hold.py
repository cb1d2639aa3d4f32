"""Trim hold: the code that the search finds at 1.2 V and 27 C, then f0 at that code at the corner's temperature
and at both ends of the supply range, in one ngspice session."""
import os
import re
import sys
from pathlib import Path

import trim

TRIM_VDD = 1.2
TRIM_TEMP = 27
SUPPLIES = (1.08, 1.2, 1.32)


def conditions(vdd, temp):
    # The temperature goes in after the reset, which rebuilds the circuit from the header.
    return [f"alterparam vdd={vdd}", "reset", f"option temp={temp}", f"set supply = {vdd}"]


def deck(header, netlist, temp):
    lines = ["* trim hold", *trim.circuit(header, netlist), ".control", *conditions(TRIM_VDD, TRIM_TEMP), *trim.bisection()]
    for vdd in SUPPLIES:
        lines += [*conditions(vdd, temp), 'set code = "$chosen"', *trim.point(f"hold_point vdd={vdd}")]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def held(log):
    """The searched code and {vdd: (f0, q)} at that code; the code held must be the one the search picked."""
    code = trim.bracketed(trim.points(log))
    found = {}
    for vdd in SUPPLIES:
        points = trim.points(log, re.escape(f"hold_point vdd={vdd}"))
        if list(points) != [code]:
            raise ValueError(f"at {vdd} V the hold ran codes {sorted(points)}, not the searched code {code}")
        found[vdd] = points[code]
    return code, found


def worst(found, target=trim.TARGET_HZ):
    """The f0 farthest from the target."""
    if not found:
        raise ValueError("no supply gave an f0")
    return max((f0 for f0, _ in found.values()), key=lambda f0: abs(f0 - target))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist, temp = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim_hold: {missing} is not set", file=sys.stderr)
        return 2
    try:
        code, found = held(trim.simulate(folder, "trim_hold", deck(header, netlist, temp)))
    except ValueError as error:
        print(f"trim_hold: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for vdd in SUPPLIES:
        print(f"f0_{str(vdd).replace('.', 'v')}_khz = {found[vdd][0] / 1e3:.4f}")
    print(f"f0_hold_khz = {worst(found) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
