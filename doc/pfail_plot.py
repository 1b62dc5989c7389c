"""Draws log10 P_fail against supply from the model bench's output at tt, ss_cold and ff_hot."""

import argparse
import math
import re
import sys
from pathlib import Path

from doc.plots import PlotError, finish, plt

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(p_fail(?:_pretrim)?_log10)_(\d)v(\d\d)$")


def read_log(path):
    """{supply: (after, before)} from the `name = value` lines of one model bench log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    points = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        match = FIGURE.match(name.strip())
        if not equals or not match:
            continue
        try:
            number = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name.strip()} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number):
            raise PlotError(f"{path}: {name.strip()} is not finite")
        supply = int(match.group(2)) + int(match.group(3)) / 100
        pair = points.setdefault(supply, [None, None])
        pair[match.group(1) == "p_fail_pretrim_log10"] = number
    if not points:
        raise PlotError(f"{path}: no P_fail figures")
    for supply, pair in points.items():
        if None in pair:
            raise PlotError(f"{path}: P_fail at {supply:.2f} V lacks its value before or after trim")
    return {supply: tuple(pair) for supply, pair in sorted(points.items())}


def find_logs(folders):
    """{corner: command.log} of the model bench, from signoff run or signoff sim output folders."""
    logs = {}
    for folder in folders:
        for corner in CORNERS:
            for path in Path(folder).glob(f"**/model/{corner}/command.log"):
                if corner in logs:
                    raise PlotError(f"two model logs at {corner}: {logs[corner]} and {path}")
                logs[corner] = path
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise PlotError(f"no model bench log at {', '.join(missing)} in {', '.join(map(str, folders))}")
    return logs


def plot_pfail(curves, label, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, marker in zip(CORNERS, "os^"):
        supplies = sorted(curves[corner])
        line, = axes.plot(supplies, [curves[corner][s][0] for s in supplies], "-" + marker,
                          label=f"{corner}, after trim")
        axes.plot(supplies, [curves[corner][s][1] for s in supplies], "--" + marker, color=line.get_color(),
                  fillstyle="none", label=f"{corner}, before trim")
    finish(figure, axes, ("supply (V)", "log10 P_fail of one read"), f"Read-failure model ({label})", 2, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run or signoff sim output folders")
    parser.add_argument("--label", required=True, help="the runs behind the plot, for its title")
    parser.add_argument("--output", default="doc/pfail.png")
    args = parser.parse_args(argv)
    try:
        curves = {corner: read_log(path) for corner, path in find_logs(args.folders).items()}
        plot_pfail(curves, args.label, args.output)
    except PlotError as error:
        print(f"pfail_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
