"""Datasheet plots: the lp and bp responses, the trim curves, the lp noise spectrum and the supply rejection from a
finished `signoff run signoff/biquad.toml`, and THD against amplitude and frequency from the model's record
(crossings/model_thd.txt, make model-sweeps) with the transistor points beside it."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
RUN = ROOT / "build/signoff/biquad/spec"
CORNERS = ("tt", "slow", "fast")


def response(corner):
    rows = [line.split() for line in (RUN / "biquad_ac" / corner / "lp_response.txt").read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows], [float(row[3]) for row in rows], [float(row[5]) for row in rows]


def trim_curve(corner):
    """The codes that the trim search visited at the corner's own supply, with f0 in kHz."""
    points = sorted((code, f0 / 1e3) for code, (f0, _) in trim.points((RUN / "trim" / corner / "trim.log").read_text()).items())
    if not points:
        raise ValueError(f"trim at {corner}: no code in the log")
    return [code for code, _ in points], [value for _, value in points]


def noise(corner):
    rows = [line.split() for line in (RUN / "biquad_noise" / f"{corner}_vdd_1.2" / "spectrum.txt").read_text().splitlines()
            if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def rejection(corner, vdd):
    rows = [line.split() for line in (RUN / "psr" / f"{corner}_vdd_{vdd}" / "psr_curve.txt").read_text().splitlines()
            if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def model_tuning():
    """Code to f0 (kHz) per corner from the model's tuning record."""
    rows = [line.split() for line in (ROOT / "crossings/model_tuning.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    header = rows[0]
    found = {corner: [] for corner in CORNERS}
    for row in rows[1:]:
        for corner in CORNERS:
            found[corner].append((int(row[0]), float(row[header.index(f"f0_{corner}_khz")])))
    return found


def model_thd():
    """(kHz, uA) to (model THD, transistor THD or None) per corner, from the model's THD record."""
    rows = [line.split() for line in (ROOT / "crossings/model_thd.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    header = rows[0]
    found = {corner: {} for corner in CORNERS}
    for row in rows[1:]:
        for corner in CORNERS:
            measured = row[header.index(f"transistor_{corner}_pct")]
            found[corner][(float(row[0]), float(row[1]))] = (float(row[header.index(f"model_{corner}_pct")]),
                                                             None if measured == "-" else float(measured))
    return found


def main():
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner in CORNERS:
        frequency, magnitude, angle, band = response(corner)
        line, = gain.semilogx(frequency, magnitude, label=f"lp {corner}")
        gain.semilogx(frequency, band, linestyle="--", color=line.get_color(), label=f"bp {corner}")
        phase.semilogx(frequency, angle, label=corner)
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-70, 5)
    gain.legend(fontsize=7, ncol=2)
    gain.grid(True, which="both", alpha=0.3)
    phase.set_ylabel("lp phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.suptitle("iin to lp and bp at code 7, extracted core (signoff run signoff/biquad.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lp_response.png")

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    tuned = model_tuning()
    for corner in CORNERS:
        codes, values = trim_curve(corner)
        line, = axis.plot(codes, values, marker="o", markersize=3, linestyle="none", label=f"{corner}, transistors")
        axis.plot([code for code, _ in tuned[corner]], [value for _, value in tuned[corner]], color=line.get_color(),
                  label=f"{corner}, model")
    axis.axhspan(48, 52, color="green", alpha=0.15, label="48 to 52 kHz")
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title("f0 against code: trim search points, extracted core (signoff run); model (make model-sweeps)", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/trim_curve.png")

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        frequency, density = noise(corner)
        axis.loglog(frequency, [value * 1e12 for value in density], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("lp noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("lp output noise at the trimmed code and 1.2 V, extracted core, estimate from .noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lp_noise.png")

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        for vdd, style in (("1.08", ":"), ("1.32", "-")):
            frequency, current = rejection(corner, vdd)
            axis.loglog(frequency, current, linestyle=style, label=f"{corner}, {vdd} V")
    axis.axhline(0.32, color="grey", linewidth=0.8, label="psr row")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("lp current per volt of ripple (uA/V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("vdd ripple to lp at code 7, extracted core (signoff run signoff/biquad.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/psr.png")

    figure, (amplitude, frequency) = plt.subplots(1, 2, figsize=(7.5, 3.5), dpi=100)
    points = model_thd()
    for corner in CORNERS:
        by_amplitude = sorted((key[1], value) for key, value in points[corner].items() if key[0] == 5)
        line, = amplitude.plot([a for a, _ in by_amplitude], [v[0] for _, v in by_amplitude], label=f"{corner}, model")
        amplitude.plot([a for a, v in by_amplitude if v[1] is not None], [v[1] for _, v in by_amplitude if v[1] is not None],
                       marker="o", linestyle="none", color=line.get_color(), label=f"{corner}, transistors")
        by_frequency = sorted((key[0], value) for key, value in points[corner].items() if key[1] == 1.0)
        frequency.plot([f for f, _ in by_frequency], [v[0] for _, v in by_frequency], color=line.get_color())
        frequency.plot([f for f, v in by_frequency if v[1] is not None], [v[1] for _, v in by_frequency if v[1] is not None],
                       marker="o", linestyle="none", color=line.get_color())
    for axis in (amplitude, frequency):
        axis.axhline(1.0, color="grey", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_ylabel("THD at lp (%)")
        axis.grid(True, alpha=0.3)
    amplitude.set_xlabel("input amplitude at 5 kHz (uA peak)")
    frequency.set_xlabel("input frequency at 1 uA peak (kHz)")
    amplitude.legend(fontsize=6)
    figure.suptitle("THD: model lines (make model-sweeps), extracted-core transistor points", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/thd_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
