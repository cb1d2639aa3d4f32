import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_sweeps  # noqa: E402


def write_log(run, bench, folder, lines):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_tuning_record_holds_every_code_and_corner(tmp_path):
    for corner, offset in (("tt", 0.0), ("slow", -10.0)):
        write_log(tmp_path, "model_tuning", corner,
                  [f"f0_code{code}_khz = {40 + code + offset}" for code in range(16)] + [f"q_code{code} = 1.0" for code in range(16)])
    text = model_sweeps.record(tmp_path, "model_tuning", ["tt", "slow"], "test")
    row = next(line.split() for line in text.splitlines() if line.split()[:1] == ["7"])
    assert row[1:3] == ["47.000", "37.000"]


def test_tuning_record_fails_on_a_missing_code_or_corner(tmp_path):
    write_log(tmp_path, "model_tuning", "tt", [f"f0_code{code}_khz = 50" for code in range(15)] + [f"q_code{code} = 1" for code in range(16)])
    with pytest.raises(ValueError):
        model_sweeps.record(tmp_path, "model_tuning", ["tt"], "test")
    with pytest.raises(ValueError):
        model_sweeps.record(tmp_path, "model_tuning", ["tt", "fast"], "test")


def test_thd_record_needs_the_transistor_points(tmp_path):
    keys = sorted({(5, a) for a in model_sweeps.AMPLITUDES_UA} | {(f, 1.0) for f in model_sweeps.FREQUENCIES_KHZ})
    lines = [f"thd_model_{model_sweeps.label(f)}khz_{model_sweeps.label(a)}ua = 0.2" for f, a in keys]
    points = [f"thd_transistor_{model_sweeps.label(f)}khz_{model_sweeps.label(a)}ua = 0.3" for f, a in model_sweeps.TRANSISTOR_POINTS]
    write_log(tmp_path, "model_thd", "tt", lines + points)
    text = model_sweeps.record(tmp_path, "model_thd", ["tt"], "test")
    assert "0.300" in text
    write_log(tmp_path / "other", "model_thd", "tt", lines + points[1:])
    with pytest.raises(ValueError):
        model_sweeps.record(tmp_path / "other", "model_thd", ["tt"], "test")


def test_budget_record_spread_and_missing_sample(tmp_path):
    for sample, value in ((1, 1.0), (2, 3.0)):
        write_log(tmp_path, "model_budget", f"tt_sample_{sample}",
                  [f"{term} = {value}" for term in model_sweeps.BUDGET_TERMS])
    text = model_sweeps.budget_record(tmp_path, "tt", 2, "test")
    row = next(line.split() for line in text.splitlines() if line.startswith("budget_b_pct"))
    assert [float(value) for value in row[1:]] == pytest.approx([2.0, 2 ** 0.5, 1.0, 3.0], rel=1e-3)
    with pytest.raises(ValueError):
        model_sweeps.budget_record(tmp_path, "tt", 3, "test")
    (tmp_path / "spec/model_budget/tt_sample_2/command.log").write_text("budget_b_pct = 1\n")
    with pytest.raises(ValueError):
        model_sweeps.budget_record(tmp_path, "tt", 2, "test")


def test_unknown_sweep_is_refused():
    assert model_sweeps.main(["noise"]) == 2
