"""Draws the datasheet's plots from named runs: offsets before and after trim, and a read of the column."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class PlotError(Exception):
    pass


def offsets(values_path):
    """{corner: {sample: (before_mv, after_mv)}} from the sa_offset rows of a values table."""
    table = {}
    try:
        with open(values_path, newline="") as stream:
            for line in csv.DictReader(stream):
                if line["row"] not in ("sa_offset_pretrim", "sa_offset_trimmed"):
                    continue
                match = SAMPLE.match(line["where"])
                if not match:
                    raise PlotError(f"{values_path}: {line['row']} at {line['where']!r} names no sample")
                corner, sample = match.group(1), int(match.group(2))
                pair = table.setdefault(corner, {}).setdefault(sample, [None, None])
                pair[line["row"] == "sa_offset_trimmed"] = float(line["value"])
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{values_path}: {error}")
    for corner, samples in table.items():
        for sample, pair in samples.items():
            if None in pair:
                raise PlotError(f"{values_path}: {corner} sample {sample} lacks its offset before or after trim")
    if not table:
        raise PlotError(f"{values_path}: no sa_offset samples")
    return {corner: {sample: tuple(pair) for sample, pair in samples.items()} for corner, samples in table.items()}


def finish(figure, axes, labels, title, columns, output):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=columns)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_offsets(table, limit_mv, label, output):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
    for corner, marker in zip(sorted(table), "os^"):
        samples = sorted(table[corner])
        axes.plot(samples, [table[corner][s][0] for s in samples], marker, fillstyle="none",
                  label=f"{corner}, before trim")
        axes.plot(samples, [table[corner][s][1] for s in samples], marker, label=f"{corner}, after trim")
    axes.axhline(limit_mv, color="0.4", linestyle="--", linewidth=1, label=f"limit after trim, {limit_mv:g} mV")
    finish(figure, axes, ("mismatch sample", "worst offset of 4 amplifiers (mV)"),
           f"Sense-amplifier offset, schematic ({label})", 2, output)


def read_table(path, names):
    """Named vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: (times,
    values)}."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    if not lines or lines[0][0] != "time":
        raise PlotError(f"{path}: no header line of vector names starting with time")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise PlotError(f"{path}: every line must hold {len(header)} numbers")
    times = [row[0] for row in rows]
    return {name: (times, [row[header.index(name)] for row in rows]) for name in names}


def signal_name(vector):
    """v(xdut.xperiphery.sae) is drawn as SAE."""
    return vector.removeprefix("v(").removesuffix(")").split(".")[-1].upper()


def plot_read(waves, start_ns, stop_ns, label, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for name, (times, values) in waves.items():
        axes.plot([t * 1e9 for t in times], values, linewidth=1.2, label=signal_name(name))
    axes.set_xlim(start_ns, stop_ns)
    top = max(max(values) for _, values in waves.values())
    axes.set_ylim(-0.1 * top, 1.35 * top)
    finish(figure, axes, ("time (ns)", "V"), f"A read ({label})", len(waves), output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    offset = commands.add_parser("offsets")
    offset.add_argument("values", help="spec/values.csv of a signoff run")
    offset.add_argument("--label", required=True)
    offset.add_argument("--limit", type=float, default=5.0)
    offset.add_argument("output")
    read = commands.add_parser("read")
    read.add_argument("table", help="wrdata output")
    read.add_argument("--names", required=True, help="vectors to draw, with commas between them")
    read.add_argument("--window", required=True, help="START,STOP in ns")
    read.add_argument("--label", required=True)
    read.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.command == "offsets":
            plot_offsets(offsets(args.values), args.limit, args.label, args.output)
        else:
            start, stop = (float(part) for part in args.window.split(","))
            plot_read(read_table(args.table, args.names.split(",")), start, stop, args.label, args.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
