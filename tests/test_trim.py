import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402
from spice_cases import run  # noqa: E402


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
    assert trim.points("trim_point code=1.100000e+01 f0=5e4 q=1") == {11: (5e4, 1.0)}


def test_a_code_outside_the_range_fails():
    for code in ("6.5", "16", "-1"):
        with pytest.raises(ValueError):
            trim.points(f"trim_point code={code} f0=5e4 q=1")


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
    assert "set supply = 1.2" in text
    assert not re.search(r"(?m)^alter vtrim\d dc=[0-9]", text)


def test_the_bracket_is_checked_before_the_nearest_code_is_taken():
    assert trim.bracketed({7: (51.3e3, 1), 3: (42.4e3, 1), 5: (46.9e3, 1), 6: (49.1e3, 1)}) == 6
    assert trim.bracketed({7: (58e3, 1), 3: (52e3, 1), 1: (50.2e3, 1), 0: (48.9e3, 1)}) == 1
    assert trim.bracketed({7: (40e3, 1), 11: (44e3, 1), 13: (46e3, 1), 14: (47e3, 1), 15: (47.5e3, 1)}) == 15
    assert trim.bracketed({7: (60e3, 1), 3: (56e3, 1), 1: (54e3, 1), 0: (53e3, 1)}) == 0


def test_a_search_that_lost_its_bracket_fails():
    # 3 and 7 run, but the code just below the target (6) did not
    with pytest.raises(ValueError):
        trim.bracketed({7: (51.3e3, 1), 3: (42.4e3, 1), 5: (46.9e3, 1)})
    with pytest.raises(ValueError):
        trim.bracketed({7: (40e3, 1), 11: (44e3, 1), 13: (46e3, 1), 14: (47e3, 1)})


def test_f0_that_does_not_rise_with_the_code_fails():
    with pytest.raises(ValueError):
        trim.bracketed({5: (46.9e3, 1), 6: (51.0e3, 1), 7: (49.1e3, 1)})
    with pytest.raises(ValueError):
        trim.bracketed({5: (51.0e3, 1), 6: (49.1e3, 1), 7: (46.9e3, 1)})


def test_more_than_six_codes_fail():
    with pytest.raises(ValueError):
        trim.bracketed({code: (45e3 + 1e3 * code, 1) for code in range(7)})


CASE = (Path(__file__).parent / "cases/bisection.sp").read_text()


def fake(curve):
    """A measure that takes f0 from a formula of $code, after setting the pins as the real one does."""
    return lambda: [*trim.code_pins(), "op", f"let f0 = {curve}",
                    'echo "trim_point code=$code f0=$&f0 q=1 pins=$&v(s0) $&v(s1) $&v(s2) $&v(s3)"',
                    'set f0val = "$&f0"', "destroy all"]


@pytest.mark.parametrize("curve", ["40000 + 1500*$code", "44000 + 1000*$code", "30000 + 100*$code",
                                   "60000 + 100*$code", "35000 + 3000*$code", "47000 + 300*$code"])
def test_the_bisection_finds_the_nearest_code_in_six_codes_at_most(tmp_path, curve):
    text = CASE.replace("SEARCH", "\n".join(trim.bisection(measure=fake(curve))))
    output = run(text, tmp_path)
    found = trim.points(re.sub(r" pins=.*", "", output))
    every = {code: (eval(curve.replace("$code", str(code))), 1.0) for code in range(16)}
    assert len(found) <= trim.MOST_CODES
    assert trim.bracketed(found) == trim.nearest(every)
    chosen = re.search(r"(?m)^result chosen=(\S+)", output)
    assert chosen and int(float(chosen[1])) == trim.nearest(every)


def test_the_pins_carry_the_bits_of_the_code(tmp_path):
    output = run(CASE.replace("SEARCH", "\n".join(trim.bisection(measure=fake("40000 + 1500*$code")))), tmp_path)
    rows = re.findall(r"(?m)^trim_point code=(\S+) .* pins=(\S+) (\S+) (\S+) (\S+)$", output)
    assert len(rows) == 4
    for code, *pins in rows:
        code = int(float(code))
        assert [float(pin) for pin in pins] == pytest.approx([1.2 * (code >> bit & 1) for bit in range(4)], abs=1e-6)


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


def test_the_pole_fit_runs_once_at_the_chosen_code():
    text = trim.deck("HEADER", "NETLIST", 1.2, fit=True)
    fit = text[text.index("wrdata " + trim.FIT_FILE) - 300:]
    assert 'set code = "$chosen"' in text.split(trim.FIT_SWEEP)[-2]
    assert text.count("wrdata " + trim.FIT_FILE) == 1 and trim.FIT_SWEEP in fit
    assert trim.fitted_code("pole_fit code=1.100000e+01\n") == 11
    assert trim.FIT_SWEEP not in trim.deck("HEADER", "NETLIST", 1.2, fit=False)


@pytest.mark.parametrize("log", ["", "pole_fit code=6\npole_fit code=6\n", "pole_fit code=six\n"])
def test_a_pole_fit_that_did_not_run_once_fails(log):
    with pytest.raises(ValueError):
        trim.fitted_code(log)
