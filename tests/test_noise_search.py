import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_search  # noqa: E402


def write(tmp_path, rows):
    path = tmp_path / "spectrum.txt"
    path.write_text("\n".join(f" {f:.6e}  {d:.6e}" for f, d in rows) + "\n")
    return path


def grid(start=1.0, stop=200e3, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_flat_spectrum_splits_by_bandwidth(tmp_path):
    rows = [(f, 2e-12) for f in grid()]
    top = rows[-1][0]
    low, high = noise_search.bands(noise_search.spectrum(write(tmp_path, rows)))
    assert low == pytest.approx(2e-12 * math.sqrt(1e3 - 1), rel=1e-3)
    assert high == pytest.approx(2e-12 * math.sqrt(top - 1e3), rel=1e-3)


def test_flicker_spectrum_puts_equal_power_in_equal_decades(tmp_path):
    # S^2 = K / f: each decade holds K ln(10), so 1 Hz to 1 kHz holds three decades and 1 kHz to 200 kHz 2.3
    rows = [(f, math.sqrt(1e-22 / f)) for f in grid()]
    low, high = noise_search.bands(noise_search.spectrum(write(tmp_path, rows)))
    assert low ** 2 == pytest.approx(1e-22 * math.log(1e3), rel=5e-3)
    assert high ** 2 == pytest.approx(1e-22 * math.log(rows[-1][0] / 1e3), rel=5e-3)
    assert low > high


def test_garbled_or_short_spectra_fail(tmp_path):
    with pytest.raises(ValueError):
        noise_search.spectrum(write(tmp_path, [(1.0, 1e-12)]))
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1.0 1e-12\n 10.0 nan\n")
    with pytest.raises(ValueError):
        noise_search.spectrum(bad)
    bad.write_text(" 1.0 1e-12\n oops\n")
    with pytest.raises(ValueError):
        noise_search.spectrum(bad)
    bad.write_text(" 10.0 1e-12\n 1.0 1e-12\n")
    with pytest.raises(ValueError):
        noise_search.spectrum(bad)
    with pytest.raises(OSError):
        noise_search.spectrum(tmp_path / "missing.txt")


def test_the_noise_deck_takes_the_core_from_the_netlist():
    text = noise_search.deck("HEADER", "NETLIST", 1.08, 11)
    included = re.findall(r"(?m)^\.include (\S+)$", text)
    assert not [path for path in included if Path(path).stem in ("core", "integrator", "ota_dual", "opamp")]
    # code 11 is 1011 in binary: bits 0, 1 and 3 at the supply
    assert [line for line in text.splitlines() if line.startswith("alter vtrim")] == [
        "alter vtrim0 dc=1.08", "alter vtrim1 dc=1.08", "alter vtrim2 dc=0", "alter vtrim3 dc=1.08"]


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_search.main() != 0


def test_total_of_a_known_listing(tmp_path):
    path = tmp_path / "noise_all.txt"
    path.write_text("onoise_total = 2.0e-09\nonoise_total_n.xdut.xm1.nsg13_lv_nmos = 3.0e-09\ninoise_total = 1e-3\n")
    found = noise_search.total(path)
    assert found == pytest.approx(2e-9)
    assert 20 * math.log10(noise_search.SIGNAL_RMS / found) == pytest.approx(50.97, abs=0.01)


@pytest.mark.parametrize("text", ["onoise_total 2e-9\n", "onoise_total = nan\n", "onoise_total = -1e-9\n", "onoise_total = abc\n", "inoise_total = 1\n"])
def test_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "noise_all.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise_search.total(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(OSError):
        noise_search.total(tmp_path / "noise_all.txt")
