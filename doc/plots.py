"""Datasheet plots from a finished `signoff run signoff/biquad.toml`: the lp and bp responses and the trim curves."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/biquad/spec"
CORNERS = ("tt", "slow", "fast")


def response(corner):
    rows = [line.split() for line in (RUN / "biquad_ac" / corner / "lp_response.txt").read_text().splitlines() if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows], [float(row[3]) for row in rows], [float(row[5]) for row in rows]


def trim_curve(corner):
    text = (RUN / "trim" / corner / "command.log").read_text()
    points = sorted((int(code), float(value)) for code, value in re.findall(r"(?m)^f0_code(\d+)_khz = (\S+)$", text))
    if len(points) != 16:
        raise ValueError(f"trim at {corner}: {len(points)} codes in the log, not 16")
    return [code for code, _ in points], [value for _, value in points]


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
    for corner in CORNERS:
        codes, values = trim_curve(corner)
        axis.plot(codes, values, marker="o", markersize=3, label=corner)
    axis.axhspan(48, 52, color="green", alpha=0.15, label="48 to 52 kHz")
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title("f0 against trim code, extracted core (signoff run signoff/biquad.toml)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/trim_curve.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
