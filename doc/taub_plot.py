"""doc/taub.png from the committed record crossings/taub.txt: f0 and q shifts against w0 tau_b, transistors and models."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import taub_sweep  # noqa: E402

CURVES = (("exact", "D(s), measured as the benches do", "-"), ("first", "first-order terms", "--"),
          ("thesis", "thesis 3.20, 3.21 as pole shifts", ":"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=str(ROOT / "crossings/taub.txt"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc/taub.png"))
    args = parser.parse_args(argv)
    try:
        rows = taub_sweep.read_record(args.record, args.corner)
    except taub_sweep.SweepError as error:
        print(f"taub_plot: {error}", file=sys.stderr)
        return 1

    # matplotlib only once the record has been read, so that a missing record fails the same way everywhere
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = [row["w0tau"] for row in rows]
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for axis, figure_name, label in zip(axes, ("df0", "dq"), ("f0 shift (%)", "q shift (%)")):
        for name, text, style in CURVES:
            axis.plot(x, [row[f"{figure_name}_{name}"] for row in rows], linestyle=style, label=text)
        axis.plot(x, [row[f"{figure_name}_model"] for row in rows], "s", markerfacecolor="none", color="tab:red", markersize=6,
                  label="model with summing-node poles")
        axis.plot(x, [row[f"{figure_name}_tr"] for row in rows], "o", color="black", markersize=3, label="transistors")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xlabel("w0 tau_b, mean of both op-amps")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    record = Path(args.record).resolve()
    shown = record.relative_to(ROOT) if record.is_relative_to(ROOT) else record.name
    figure.suptitle(f"f0 and q shifts from the unloaded op-amps, {args.corner} corner ({shown})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
