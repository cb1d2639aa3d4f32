import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_hold  # noqa: E402

SEARCH = "\n".join(f"trim_point code={code} f0={f0} q=1" for code, f0 in ((7, 51.3e3), (3, 42.4e3), (5, 46.9e3), (6, 49.1e3)))


def hold(code, *values):
    return "\n".join(f"hold_point vdd={vdd} code={code} f0={f0} q=1.0" for vdd, f0 in zip(trim_hold.SUPPLIES, values))


def test_the_held_code_and_its_figures_are_read():
    code, found = trim_hold.held(SEARCH + "\n" + hold(6, 48.2e3, 49.1e3, 50.3e3))
    assert code == 6
    assert found == {1.08: (48.2e3, 1.0), 1.2: (49.1e3, 1.0), 1.32: (50.3e3, 1.0)}


def test_the_worst_supply_is_the_farthest_from_50_khz_in_either_order():
    assert trim_hold.worst({1.08: (47.9e3, 1), 1.32: (51.0e3, 1)}) == 47.9e3
    assert trim_hold.worst({1.08: (51.0e3, 1), 1.32: (47.9e3, 1)}) == 47.9e3
    assert trim_hold.worst({1.08: (49.0e3, 1), 1.2: (50.0e3, 1), 1.32: (52.4e3, 1)}) == 52.4e3
    assert trim_hold.worst({1.08: (52.4e3, 1), 1.2: (50.0e3, 1), 1.32: (49.0e3, 1)}) == 52.4e3


def test_a_hold_at_another_code_fails():
    with pytest.raises(ValueError):
        trim_hold.held(SEARCH + "\n" + hold(7, 48.2e3, 49.1e3, 50.3e3))


def test_a_missing_supply_or_garbled_point_fails():
    with pytest.raises(ValueError):
        trim_hold.held(SEARCH + "\n" + hold(6, 48.2e3, 49.1e3))
    with pytest.raises(ValueError):
        trim_hold.held(SEARCH + "\n" + hold(6, 48.2e3, "nan?", 50.3e3))
    with pytest.raises(ValueError):
        trim_hold.worst({})


def test_the_deck_searches_at_1v2_and_27c_then_holds_at_the_corner_temperature():
    text = trim_hold.deck("HEADER", "NETLIST", 85.0)
    search, holding = text.split("alterparam vdd=1.08", 1)
    assert "alterparam vdd=1.2" in search and "option temp=27" in search
    assert "option temp=85.0" not in search
    assert holding.count('set code = "$chosen"') == 3 and holding.count("option temp=85.0") == 3
    assert text.count("option temp=85.0") == 3


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_hold.main() != 0
