"""Phase margin of the bias cell's Vgs/R follower loop, opened at the gate of XMC1 inside the complete biquad."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "bias"
DEVICE = "XMC1"
OPEN_CELL = "bias_loop_open"
OPEN_TOP = "biquad_loop_open"
GATE_NET = "loop_gate"
FIGURE = re.compile(r"^(pm_deg|crossover_khz) = (\S+)$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
BROKEN = re.compile(r"^\s*(error|fatal|.*timestep too small|.*simulation\(s\) aborted|.*interrupted due to error)", re.I)


class LoopError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if not starts:
        raise LoopError(f"no subcircuit {name}")
    if len(starts) > 1:
        raise LoopError(f"subcircuit {name} is defined {len(starts)} times")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\s*\.subckt\s", lines[end]):
            raise LoopError(f"subcircuit {name} holds another subcircuit")
        if re.match(r"(?i)\s*\.ends\b", lines[end]):
            return lines[starts[0]:end + 1]
    raise LoopError(f"subcircuit {name} has no .ends")


def nets(lines):
    found = set()
    for line in lines[1:-1]:
        words = line.split(";")[0].split()
        if words and words[0][0] not in ".*":
            found.update(word.lower() for word in words[1:] if "=" not in word)
    return found


def open_gate(lines, device, net):
    """Move the gate of one MOSFET onto a new net; return the lines and the net that the gate left."""
    if net.lower() in nets(lines):
        raise LoopError(f"net {net} already exists in {lines[0].split()[1]}")
    hits = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
    if not hits:
        raise LoopError(f"no device {device} in {lines[0].split()[1]}")
    if len(hits) > 1:
        raise LoopError(f"device {device} appears {len(hits)} times")
    index = hits[0]
    words = lines[index].split()
    if len(words) < 6 or "=" in "".join(words[1:5]):
        raise LoopError(f"device {device} does not read as name, drain, gate, source, bulk and model: {lines[index]}")
    gate = words[2]
    words[2] = net
    opened = list(lines)
    opened[index] = " ".join(words)
    return opened, gate


def probed_cell(lines, device=DEVICE, net=GATE_NET, name=OPEN_CELL):
    """A copy of the cell under a new name, with the double-injection probe between the old gate net and the new one."""
    opened, drive = open_gate(lines, device, net)
    header = opened[0].split()
    opened[0] = " ".join([header[0], name, *header[2:]])
    probe = [f"vloop {drive} {net} dc 0 ac 1", f"iloop 0 {net} dc 0 ac 0"]
    return opened[:-1] + probe + [f".ends {name}"], drive


def probed_top(text, cell=CELL, opened=OPEN_CELL, name=OPEN_TOP):
    """A copy of the biquad top that uses the opened cell; return its lines and the instance's name."""
    lines = subcircuit(text, "biquad")
    hits = []
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split(";")[0].split()
        nodes = [word for word in words if "=" not in word]
        if nodes and nodes[0][0].lower() == "x" and nodes[-1].lower() == cell.lower():
            hits.append((index, words))
    if len(hits) != 1:
        raise LoopError(f"the biquad top holds {len(hits)} instances of {cell}, expected one")
    index, words = hits[0]
    position = max(place for place, word in enumerate(words) if "=" not in word)
    words[position] = opened
    copy = list(lines)
    copy[index] = " ".join(words)
    header = copy[0].split()
    copy[0] = " ".join([header[0], name, *header[2:]])
    copy[-1] = f".ends {name}"
    return copy, words[0]


def levels(defined):
    """Cells from cells/ that the netlist lacks: the next-stage OTA of ports.inc, and the core's levels where it is no library cell."""
    wanted = ["ota"] + ([] if "core" in defined else ["integrator", "core"])
    return [name for name in wanted if name not in defined]


def deck(header, netlist):
    text = Path(netlist).read_text()
    cell, drive = probed_cell(subcircuit(text, CELL))
    top, instance = probed_top((ROOT / "cells/biquad.spice").read_text())
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    path = f"xdut.{instance}"
    lines = ["* bias follower loop, opened at the gate of " + DEVICE, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}.spice" for name in levels(defined)]
    lines += cell + top
    lines += [
        "",
        "* supply, code 7, source impedance and next-stage loads",
        "vdd vdd 0 {vdd}",
        f".include {ROOT / 'benches/lib/code7.inc'}",
        f"xdut vdd 0 iin lp bp vcm trim0 trim1 trim2 trim3 {OPEN_TOP}",
        f".include {ROOT / 'benches/lib/ports.inc'}",
        "",
        *control(path, drive),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(path, drive, net=GATE_NET):
    """Double injection at the probe of instance path, voltage first, then current."""
    path, drive, net = path.lower(), drive.lower(), net.lower()
    return [
        ".control",
        "ac dec 40 1 10G",
        f"let tv = -v({path}.{drive})/v({path}.{net})",
        f"alter v.{path}.vloop acmag=0",
        f"alter i.{path}.iloop acmag=1",
        "ac dec 40 1 10G",
        "let tv = ac1.tv",
        f"let ti = -i(v.{path}.vloop)/(i(v.{path}.vloop) + 1)",
        f".include {ROOT / 'benches/lib/loopgain.inc'}",
        "let crossover_khz = crossover/1e3",
        'echo "pm_deg = $&pm"',
        'echo "crossover_khz = $&crossover_khz"',
        ".endc",
    ]


def figures(log):
    found = {}
    for line in log.splitlines():
        failed = FAILED.match(line)
        if failed:
            raise LoopError(f"measure {failed[1] or failed[2]} failed")
        if BROKEN.match(line):
            raise LoopError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in found:
                raise LoopError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise LoopError(f"{match[1]} is not a number: {match[2]}") from None
    for name in ("pm_deg", "crossover_khz"):
        if name not in found:
            raise LoopError(f"ngspice printed no {name}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"bias_loop: {missing} is not set", file=sys.stderr)
        return 2
    except (OSError, LoopError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    (folder / "bias_loop.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "bias_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"bias_loop: ngspice did not run: {error}", file=sys.stderr)
        return 1
    (folder / "bias_loop.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        print(f"bias_loop: ngspice exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        found = figures(run.stdout + run.stderr)
    except LoopError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {found['pm_deg']:.3f}")
    print(f"crossover_khz = {found['crossover_khz']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
