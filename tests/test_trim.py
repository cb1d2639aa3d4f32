import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def log(*pairs):
    return "\n".join(f"trim_point code={code} f0={f0} q={q}" for code, f0, q in pairs)


def test_nearest_code_is_picked_whatever_the_order():
    rising = {6: (48.0e3, 1.0), 7: (49.6e3, 1.01), 8: (51.2e3, 1.02)}
    assert trim.nearest(rising) == 7
    falling = {6: (51.2e3, 1.0), 7: (49.6e3, 1.01), 8: (48.0e3, 1.02)}
    assert trim.nearest(falling) == 7
    assert trim.nearest({3: (50.7e3, 1), 4: (49.2e3, 1)}) == 3
    assert trim.nearest({3: (49.2e3, 1), 4: (50.7e3, 1)}) == 4


def test_points_are_read_with_their_values():
    found = trim.points(log((0, 38.3e3, 1.1), (7, 52.1e3, 1.008)))
    assert found == {0: (38.3e3, 1.1), 7: (52.1e3, 1.008)}


def test_a_point_after_a_failed_measure_is_dropped():
    text = log((6, 50.2e3, 1.0)) + "\n meas ac f0 when hph=target failed!\n" + log((7, 50.2e3, 1.0))
    assert trim.points(text) == {6: (50.2e3, 1.0)}


def test_garbled_and_repeated_points_fail():
    with pytest.raises(ValueError):
        trim.points("trim_point code=7 f0=abc q=1")
    with pytest.raises(ValueError):
        trim.points(log((7, 50e3, 1), (7, 51e3, 1)))


def test_no_point_fails():
    with pytest.raises(ValueError):
        trim.nearest(trim.points("nothing here"))


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() != 0


def test_a_simulation_error_fails_the_search():
    with pytest.raises(ValueError):
        trim.points(log((6, 50.2e3, 1.0)) + "\nError: no such vector hph\n" + log((7, 50.3e3, 1.0)))
    with pytest.raises(ValueError):
        trim.points("doAnalyses: TRAN:  Timestep too small\n" + log((7, 50.3e3, 1.0)))


def test_a_measure_error_alone_drops_only_its_point():
    text = log((6, 50.2e3, 1.0)) + "\nError: measure  f0  when(WHEN) : out of interval\n meas ac f0 when hph=target failed!\n" + log((7, 50.3e3, 1.0))
    assert trim.points(text) == {6: (50.2e3, 1.0)}


DRAWN = ("core", "integrator", "ota_dual", "opamp")


def test_the_search_deck_takes_the_core_from_the_netlist():
    # The core's own schematics must not reach the deck, or the search would simulate them instead of the layout;
    # cells/ota.spice is there for the next-stage loads of the bench.
    text = trim.deck("HEADER", "NETLIST", 1.2)
    included = re.findall(r"(?m)^\.include (\S+)$", text)
    assert "HEADER" in included and "NETLIST" in included
    assert not [path for path in included if Path(path).stem in DRAWN]
    assert text.count("alter vtrim3 dc=1.2") == 8


def test_an_error_on_stderr_fails_the_run(monkeypatch, tmp_path):
    class Run:
        returncode = 0
        stdout = "f0 = 51000\n"
        stderr = "doAnalyses: DC:  Timestep too small\ndc simulation(s) aborted\n"

    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: Run())
    with pytest.raises(ValueError):
        trim.simulate(tmp_path, "deck", "* deck\n.end\n")
    Run.stderr = "Note: Starting dynamic gmin stepping\n"
    assert trim.simulate(tmp_path, "deck", "* deck\n.end\n") == "f0 = 51000\n"
