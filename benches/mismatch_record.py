"""Record of a mismatch run: the spread of some figures at each corner, and every sample outside a row's limits."""
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
CELL = re.compile(r"^\* (\S+?)(, extracted by .+)?$")


class RecordError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text}")
    return value


def rows(config, seen=()):
    """Row name to (figure, min, max), from a configuration and the files it includes."""
    path = Path(config)
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found |= rows(ROOT / name, (*seen, path))
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise RecordError(f"{path}: a [[spec]] row without a name or figure")
        found[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    return found


def read_values(path):
    """Per row, sample (corner, index) to value."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if not table or table[0] != HEADER:
        raise RecordError(f"{path}: the header is not {','.join(HEADER)}")
    if len(table) < 2:
        raise RecordError(f"{path} holds no rows")
    values = {}
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise RecordError(f"{path}: line {line} has {len(fields)} fields")
        row, where, text = fields[:3]
        sample = SAMPLE.match(where)
        if not sample:
            continue
        key = (sample[1], int(sample[2]))
        per_row = values.setdefault(row, {})
        if key in per_row:
            raise RecordError(f"{path}: {row} at {where} appears twice")
        per_row[key] = number(text, f"{path} line {line}")
    return values


def netlists(path):
    """What the run simulated, from the cell headers that signoff writes into the run's cells.spice."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    kinds = {}
    for comment, following in zip(lines, lines[1:]):
        cell, subckt = CELL.match(comment), re.match(r"(?i)^\.subckt\s+(\S+)", following)
        if cell and subckt and cell[1].lower() == subckt[1].lower():
            kinds[cell[1]] = "extracted" if cell[2] else "schematic"
    if not kinds:
        raise RecordError(f"{path} names no cells")
    if len(set(kinds.values())) == 1:
        return next(iter(kinds.values()))
    words = []
    for kind in ("extracted", "schematic"):
        names = sorted(name for name in kinds if kinds[name] == kind)
        words.append(f"{', '.join(names[:-1])} and {names[-1]} {kind}" if len(names) > 1 else f"{names[0]} {kind}")
    return ", ".join(words)


def log_value(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise RecordError(f"{path}: {name} printed {len(found)} times")
    return number(found[0], f"{path} {name}")


def gather(run, bench, figure, config_rows, csv_values, samples):
    """Every sample's value of one figure: from values.csv where a row carries it, else from each sample's run.log."""
    for row, (full, _, _) in config_rows.items():
        if full == f"{bench}.{figure}" and csv_values.get(row):
            found = csv_values[row]
            if set(found) != set(samples):
                missing = sorted(set(samples) - set(found))
                extra = sorted(set(found) - set(samples))
                raise RecordError(f"row {row} holds {len(found)} samples, expected {len(samples)}; missing {missing[:5]}, unexpected {extra[:5]}")
            return found
    folder = Path(run) / "spec" / bench
    return {key: log_value(folder / f"{key[0]}_sample_{key[1]}" / "run.log", figure) for key in samples}


def spread(values):
    if len(values) < 2:
        raise RecordError("a spread needs at least two samples")
    return min(values), max(values), statistics.fmean(values), statistics.stdev(values)


def outside(values, low, high, corners):
    misses = [(key, value) for key, value in values.items()
              if (low is not None and value < low) or (high is not None and value > high)]
    return sorted(misses, key=lambda miss: (corners.index(miss[0][0]), miss[0][1]))


def limit_text(low, high):
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts)


def record(args):
    config_rows = rows(args.config)
    csv_values = read_values(Path(args.run) / "spec" / "values.csv")
    corners = args.corners.split(",")
    samples = [(corner, index) for corner in corners for index in range(1, args.samples + 1)]
    checks = []
    for name in filter(None, args.check.split(",")):
        if name not in config_rows:
            raise RecordError(f"no row {name} in {args.config} or its includes")
        figure, low, high = config_rows[name]
        if not figure.startswith(f"{args.bench}."):
            raise RecordError(f"row {name} judges {figure}, not a figure of {args.bench}")
        if low is None and high is None:
            raise RecordError(f"row {name} has no limit")
        checks.append((name, figure.split(".", 1)[1], low, high))
    figures = list(dict.fromkeys([*filter(None, args.spread.split(",")), *(check[1] for check in checks)]))
    values = {figure: gather(args.run, args.bench, figure, config_rows, csv_values, samples) for figure in figures}
    simulated = netlists(Path(args.run) / "spec" / args.bench / f"{corners[0]}_sample_1" / "cells.spice")

    lines = [f"# generated by {args.command}, {simulated}", ""]
    table = [["corner", "figure", "samples", "min", "max", "mean", "sigma"]]
    for corner in corners:
        for figure in filter(None, args.spread.split(",")):
            found = [value for key, value in values[figure].items() if key[0] == corner]
            table.append([corner, figure, str(len(found)), *(f"{part:.5g}" for part in spread(found))])
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    for name, figure, low, high in checks:
        misses = outside(values[figure], low, high, corners)
        lines += ["", f"{name}: {figure} {limit_text(low, high)}, {len(misses)} of {len(samples)} samples outside"]
        lines += [f"  {corner} sample {index}: {value:.6g}" for (corner, index), value in misses]
    return "\n".join(lines) + "\n"


def parse(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--run", required=True, help="the folder given to signoff sim --out")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--spread", default="", help="figures whose spread is recorded, with commas")
    parser.add_argument("--check", default="", help="rows whose limits every sample is held to, with commas")
    parser.add_argument("--command", required=True, help="what generated the run, for the first line")
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        if args.samples < 2:
            raise RecordError("at least two samples are needed")
        text = record(args)
    except RecordError as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
