import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

# IHP SG13G2 layer numbers, from the PDK's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, top="core", placed=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # subcells as (name, shapes, x, y)
    for name, child_shapes, x, y in placed:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    layout.write(str(path))
    return path


def check(tmp_path, capsys, shapes, placed=()):
    gds = draw(tmp_path / "case.gds", shapes, placed=placed)
    code = check_rules.main([str(gds), "--top", "core"])
    output = capsys.readouterr().out.splitlines()
    summary = re.compile(r"(LU\.b|wide-metal spacing): (\d+) violations? \(")
    counts = {found[1]: int(found[2]) for found in map(summary.match, output) if found}
    assert set(counts) == {"LU.b", "wide-metal spacing"}, output
    violations = [line for line in output if not summary.match(line)]
    assert len(violations) == sum(counts.values())
    assert code == (1 if violations else 0)
    return violations


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=30)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# LU.b

# N+ areas 2 um long whose far edge is 19.8 um or 20.3 um from the tie

@pytest.mark.parametrize("box", [(18.8, 0, 20.8, 1), (-19.8, 0, -17.8, 1)])
def test_nplus_just_within_the_tie_reach_passes(tmp_path, capsys, box):
    assert check(tmp_path, capsys, tie(0, 0) + nplus(*box)) == []


@pytest.mark.parametrize("box, flagged", [((19.3, 0, 21.3, 1), "(21.000, 0.000) to (21.300, 1.000)"),
                                          ((-20.3, 0, -18.3, 1), "(-20.300, 0.000) to (-20.000, 1.000)")])
def test_nplus_just_beyond_the_tie_reach_fails(tmp_path, capsys, box, flagged):
    violations = check(tmp_path, capsys, tie(0, 0) + nplus(*box))
    assert violations == [f"LU.b Activ {flagged} um: N+ beyond 20 um of a substrate tie"]


def test_only_the_part_beyond_the_reach_is_flagged(tmp_path, capsys):
    violations = check(tmp_path, capsys, tie(0, 0) + nplus(6, 0, 26, 1))
    assert violations == ["LU.b Activ (21.000, 0.000) to (26.000, 1.000) um: "
                          "N+ beyond 20 um of a substrate tie"]


@pytest.mark.parametrize("offset, count", [(14.0, 0), (14.36, 1)])
def test_reach_is_a_circle_on_the_diagonal(tmp_path, capsys, offset, count):
    # far corner 19.80 um or 20.31 um from the tie corner, both inside a 20 um square
    corner = 1 + offset
    assert len(check(tmp_path, capsys, tie(0, 0) + nplus(corner - 2, corner - 2, corner, corner))) == count


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_nplus_under_nwell_or_a_block_is_not_checked(tmp_path, capsys, cover):
    shapes = tie(0, 0) + nplus(31, 0, 33, 1)
    assert len(check(tmp_path, capsys, shapes)) == 1
    assert check(tmp_path, capsys, shapes + [(cover, (30, -1, 34, 2))]) == []


def test_pplus_inside_nwell_is_no_substrate_tie(tmp_path, capsys):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 2))] + nplus(6, 0, 8, 1)
    assert len(check(tmp_path, capsys, shapes)) == 1


def test_middle_of_a_tie_ring_is_out_of_reach(tmp_path, capsys):
    sides = [(0, 0, 60, 2), (0, 58, 60, 60), (0, 0, 2, 60), (58, 0, 60, 60)]
    ring = [(ACTIV, box) for box in sides]
    ring += [(PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)) for x1, y1, x2, y2 in sides]
    violations = check(tmp_path, capsys, ring + nplus(29.5, 29.5, 30.5, 30.5) + nplus(4, 10, 5, 11))
    assert violations == ["LU.b Activ (29.500, 29.500) to (30.500, 30.500) um: "
                          "N+ beyond 20 um of a substrate tie"]


def test_a_tie_in_a_subcell_counts_where_it_is_placed(tmp_path, capsys):
    shapes = nplus(118.8, 0, 120.8, 1) + nplus(77.7, 0, 79.7, 1)
    violations = check(tmp_path, capsys, shapes, placed=[("tap", tie(0, 0), 100, 0)])
    assert violations == ["LU.b Activ (77.700, 0.000) to (79.700, 1.000) um: "
                          "N+ beyond 20 um of a substrate tie"]


# wide-metal spacing

def lines(layer, width, space, neighbour_width, length, run=None, side=1):
    """A wide line at x >= 0 and a neighbour beside it, run measured from y = 0."""
    run = length if run is None else run
    if side > 0:
        neighbour = (width + space, 0, width + space + neighbour_width, run)
    else:
        neighbour = (-space - neighbour_width, 0, -space, run)
    return [(layer, (0, 0, width, length)), (layer, neighbour)]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, capsys, side, space, count):
    violations = check(tmp_path, capsys, lines(METAL1, 0.5, space, 0.16, 2, side=side))
    assert len(violations) == count
    if count:
        assert violations[0].startswith("M1.e Metal1 ")
        assert violations[0].endswith("space 0.210 um over a 2.000 um run")


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run_must_pass_1um(tmp_path, capsys, run, count):
    violations = check(tmp_path, capsys, lines(METAL1, 0.5, 0.21, 0.16, 2, run=run))
    assert len(violations) == count
    if count:
        assert violations == ["M1.e Metal1 (0.500, 0.000) to (0.710, 1.100) um: space 0.210 um over a 1.100 um run"]


@pytest.mark.parametrize("width, count", [(0.3, 0), (0.31, 1)])
def test_metal1_line_must_be_wider_than_0p3um(tmp_path, capsys, width, count):
    assert len(check(tmp_path, capsys, lines(METAL1, width, 0.21, 0.16, 2))) == count


def test_two_wide_lines_give_one_marker(tmp_path, capsys):
    violations = check(tmp_path, capsys, lines(METAL1, 0.5, 0.21, 0.5, 2))
    assert violations == ["M1.e Metal1 (0.500, 0.000) to (0.710, 2.000) um: space 0.210 um over a 2.000 um run"]


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_beside_a_wide_line(tmp_path, capsys, layer, rule, space, count):
    violations = check(tmp_path, capsys, lines(layer, 0.5, space, 0.2, 2))
    assert len(violations) == count
    if count:
        assert violations[0].startswith(f"{rule} Metal{rule[1]} ")


def test_upper_metal_line_must_be_wider_than_0p39um(tmp_path, capsys):
    assert check(tmp_path, capsys, lines(METAL2, 0.39, 0.23, 0.2, 2)) == []


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
@pytest.mark.parametrize("space, count", [(0.55, 1), (0.65, 0)])
def test_10um_line_over_a_10um_run(tmp_path, capsys, layer, rule, space, count):
    violations = check(tmp_path, capsys, lines(layer, 11, space, 0.5, 12))
    assert len(violations) == count
    if count:
        assert violations[0].startswith(f"{rule} ")
        assert violations[0].endswith(f"space {space:.3f} um over a 12.000 um run")


@pytest.mark.parametrize("width, run", [(10, 12), (11, 9.9)])
def test_10um_rule_needs_both_width_and_run(tmp_path, capsys, width, run):
    assert check(tmp_path, capsys, lines(METAL1, width, 0.55, 0.5, 12, run=run)) == []


@pytest.mark.parametrize("space, run, count", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 49, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, capsys, space, run, count):
    violations = check(tmp_path, capsys, lines(TOPMETAL2, 6, space, 2, 60, run=run))
    assert len(violations) == count
    if count:
        assert violations[0] == ("TM2.bR TopMetal2 (6.000, 0.000) to (10.900, 60.000) um: "
                                 "space 4.900 um over a 60.000 um run")


# command line

def test_clean_layout_exits_zero(tmp_path):
    gds = draw(tmp_path / "clean.gds", tie(0, 0) + nplus(5, 0, 7, 1) + lines(METAL1, 0.5, 0.23, 0.16, 2))
    result = cli(gds, "--top", "core")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "LU.b: 0 violations (1 N+ area, 1 substrate tie)",
        "wide-metal spacing: 0 violations (metal on Metal1)",
    ]


def test_violation_exits_nonzero(tmp_path):
    gds = draw(tmp_path / "bad.gds", tie(0, 0) + nplus(5, 0, 7, 1) + lines(METAL2, 0.5, 0.23, 0.2, 2))
    result = cli(gds)
    assert result.returncode == 1
    assert "wide-metal spacing: 1 violation (metal on Metal2)" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = cli(tmp_path / "nothing.gds", "--top", "core")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_gds_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("core\n")
    whole = draw(tmp_path / "whole.gds", tie(0, 0) + lines(METAL1, 0.5, 0.23, 0.16, 2)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    for gds in (text, cut):
        result = cli(gds, "--top", "core")
        assert result.returncode != 0
        assert "cannot read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "other.gds", tie(0, 0), top="other")
    result = cli(gds, "--top", "core")
    assert result.returncode != 0
    assert "no cell core" in result.stderr


def test_several_top_cells_need_top(tmp_path):
    gds = draw(tmp_path / "two.gds", tie(0, 0))
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("spare").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(gds))
    result = cli(gds)
    assert result.returncode != 0
    assert "needs --top" in result.stderr
    assert cli(gds, "--top", "core").returncode == 0


def test_empty_layout_fails(tmp_path):
    result = cli(draw(tmp_path / "empty.gds", []), "--top", "core")
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_shapes_on_foreign_layers_fail(tmp_path):
    result = cli(draw(tmp_path / "foreign.gds", [((999, 0), (0, 0, 1, 1))]), "--top", "core")
    assert result.returncode != 0
    assert "no Activ or metal shapes" in result.stderr


def test_layers_match_the_pdk():
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    defined = {name: (int(layer), int(datatype)) for name, layer, datatype
               in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", deck.read_text(), re.M)}
    assert defined["activ_drw"] == check_rules.ACTIV
    assert defined["nsd_block"] == check_rules.NSD_BLOCK
    assert defined["psd_drw"] == check_rules.PSD
    assert defined["nwell_drw"] == check_rules.NWELL
    assert defined["pwell_block"] == check_rules.PWELL_BLOCK
    assert defined["digisub_drw"] == check_rules.DIGISUB
    for name, layer in check_rules.METALS.items():
        assert defined[f"{name.lower()}_drw"] == layer
