import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_loop  # noqa: E402

CELL = """* two cells
.subckt other a b
XMC1 a b 0 0 sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias vdd vss vcm
XMC1 follow vgs vss vss sg13_lv_nmos w=2u l=4u ng=1
XMC2 out follow vgs vss sg13_lv_nmos
+ w=4u l=2u ng=1
XRC1 vgs vss vss rppd w=0.5u l=226u
XCC follow vss cap_cmim w=14u l=14u
.ends bias
"""

TOP = """* top
.subckt biquad vdd vss vcm
xbias vdd vss vcm_ref bias
xbuf vdd vss vcm_ref vcm vcm vcm_buffer
.ends biquad
"""


def test_only_the_gate_of_the_named_device_moves():
    lines = bias_loop.subcircuit(CELL, "bias")
    opened, drive = bias_loop.probed_cell(lines)
    assert drive == "vgs"
    assert opened[0] == ".subckt bias_loop_open vdd vss vcm"
    assert opened[-1] == ".ends bias_loop_open"
    assert opened[1] == "XMC1 follow loop_gate vss vss sg13_lv_nmos w=2u l=4u ng=1"
    assert opened[2:-3] == lines[2:-1]
    assert opened[-3:-1] == ["vloop vgs loop_gate dc 0 ac 1", "iloop 0 loop_gate dc 0 ac 0"]


def test_continuation_lines_are_joined_and_kept():
    lines = bias_loop.subcircuit(CELL, "bias")
    assert "XMC2 out follow vgs vss sg13_lv_nmos w=4u l=2u ng=1" in lines


def test_missing_subcircuit_or_device_fails():
    with pytest.raises(bias_loop.LoopError, match="no subcircuit"):
        bias_loop.subcircuit(CELL, "nobias")
    lines = bias_loop.subcircuit(CELL, "bias")
    with pytest.raises(bias_loop.LoopError, match="no device"):
        bias_loop.probed_cell(lines, device="XMC9")
    with pytest.raises(bias_loop.LoopError, match="no .ends"):
        bias_loop.subcircuit(".subckt bias a b\nXMC1 a b 0 0 m\n", "bias")
    with pytest.raises(bias_loop.LoopError, match="2 times"):
        bias_loop.subcircuit(CELL + CELL, "bias")


def test_a_taken_net_name_or_an_unreadable_device_fails():
    lines = bias_loop.subcircuit(CELL, "bias")
    with pytest.raises(bias_loop.LoopError, match="already exists"):
        bias_loop.probed_cell(lines, net="follow")
    short = bias_loop.subcircuit(".subckt bias a b\nXMC1 a b w=1u\n.ends\n", "bias")
    with pytest.raises(bias_loop.LoopError, match="does not read"):
        bias_loop.probed_cell(short)


def test_the_top_uses_the_opened_cell():
    top, instance = bias_loop.probed_top(TOP)
    assert instance == "xbias"
    assert top == [".subckt biquad_loop_open vdd vss vcm", "xbias vdd vss vcm_ref bias_loop_open",
                   "xbuf vdd vss vcm_ref vcm vcm vcm_buffer", ".ends biquad_loop_open"]
    with pytest.raises(bias_loop.LoopError, match="0 instances"):
        bias_loop.probed_top(TOP.replace(" bias\n", " bias2\n"))


def test_the_real_cells_open():
    root = bias_loop.ROOT
    lines = bias_loop.subcircuit((root / "cells/bias.spice").read_text(), "bias")
    opened, drive = bias_loop.probed_cell(lines)
    assert drive == "vgs"
    assert sum(line != original for line, original in zip(opened[1:-3], lines[1:-1])) == 1
    assert bias_loop.probed_top((root / "cells/biquad.spice").read_text())[1] == "xbias"


def test_only_missing_levels_are_added():
    assert bias_loop.levels({"core", "bias", "trim_dac", "vcm_buffer"}) == ["ota"]
    assert bias_loop.levels({"ota", "ota_dual", "opamp", "bias"}) == ["integrator", "core"]
    assert bias_loop.levels({"ota", "core"}) == []


def test_figures_are_read_and_failures_fail():
    assert bias_loop.figures("x\npm_deg = 61.5\ncrossover_khz = 1200\n") == {"pm_deg": 61.5, "crossover_khz": 1200.0}
    with pytest.raises(bias_loop.LoopError, match="no pm_deg"):
        bias_loop.figures("crossover_khz = 1200\n")
    with pytest.raises(bias_loop.LoopError, match="measure crossover failed"):
        bias_loop.figures(" meas ac crossover when loop_db=0 failed!\npm_deg = 61.5\ncrossover_khz = 1200\n")
    with pytest.raises(bias_loop.LoopError, match="ngspice"):
        bias_loop.figures("Error: no such vector loop\npm_deg = 61.5\ncrossover_khz = 1200\n")
    with pytest.raises(bias_loop.LoopError, match="not a number"):
        bias_loop.figures("pm_deg = abc\ncrossover_khz = 1200\n")
    with pytest.raises(bias_loop.LoopError, match="twice"):
        bias_loop.figures("pm_deg = 61.5\npm_deg = 61.5\ncrossover_khz = 1200\n")


def test_missing_environment_or_cell_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert bias_loop.main() != 0
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL.replace("XMC1 follow", "XMC8 follow"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bias_loop.main() == 1
    assert "no device XMC1" in capsys.readouterr().err


def run(deck, folder):
    path = Path(folder) / "case.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


# An inverting integrator of unity crossover gm/C1, then one to three buffered RC poles, back to its own
# gate. The transistor is a transconductance with 1 pF of gate, so the probe goes in as in the bias cell.
KNOWN = """* known loop
.subckt gm d g s b
g1 d s g s 1m
cg g s 1p
.ends gm
.subckt loop vdd vss
XMC1 n0 vgs 0 0 gm
c0 n0 0 1n
{sections}
.ends loop
"""


def known(r, count):
    lines = []
    for index in range(1, count + 1):
        end = "vgs" if index == count else f"n{index}"
        lines += [f"e{index} b{index} 0 n{index - 1} 0 1", f"r{index} b{index} {end} {r}", f"c{index} {end} 0 1n"]
    return KNOWN.format(sections="\n".join(lines))


def expected(ratio, count):
    """Crossover x of 1/(x (1 + (x ratio)^2)^(count/2)) = 1 in units of gm/C1, and 90 - count atan(x ratio) degrees."""
    low, high = 1e-3, 10.0
    for _ in range(100):
        x = (low + high) / 2
        low, high = (x, high) if x * (1 + (x * ratio) ** 2) ** (count / 2) < 1 else (low, x)
    return x, 90 - count * math.degrees(math.atan(x * ratio))


@pytest.mark.parametrize("r, count", [(1e3, 1), (3e3, 1), (1e3, 2), (1.5e3, 3)])
def test_phase_margin_of_a_known_loop(tmp_path, r, count):
    text = known(r, count)
    cell, drive = bias_loop.probed_cell(bias_loop.subcircuit(text, "loop"), name="loop_open")
    deck = [text.split(".subckt loop ")[0], *cell, "xk vdd 0 loop_open", *bias_loop.control("xk", drive), ".end"]
    found = bias_loop.figures(run("\n".join(deck) + "\n", tmp_path))
    x, margin = expected(r / 1e3, count)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["crossover_khz"] == pytest.approx(1e3 / (2 * math.pi) * x, rel=0.01)
