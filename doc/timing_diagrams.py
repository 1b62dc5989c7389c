"""Datasheet timing diagrams from the VCD of the controller bench (make ctrl_bench writes build/ctrl/sa_cal_tb.vcd)."""

import argparse
import bisect
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PINS = ("clk", "rst_n", "cs", "we", "a", "d", "m", "q", "ready", "restore", "row", "cal")
CYCLE_PS = 25000


class VcdError(Exception):
    pass


class Trace:
    """One signal's changes, as (time in ps, value string) in time order."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.changes = []
        self.times = []

    def at(self, time):
        if len(self.times) != len(self.changes):
            self.times = [when for when, _ in self.changes]
        index = bisect.bisect_right(self.times, time)
        return self.changes[index - 1][1] if index else "x" * self.width

    def before(self, time):
        return self.at(time - 1)


def read_vcd(text, names=PINS):
    """Traces of the named signals, in ps. Anything the parser does not understand is an error."""
    words = text.split()
    scale = None
    codes = {}
    traces = {}
    index = 0

    # header
    def end_of(start):
        try:
            return words.index("$end", start)
        except ValueError:
            raise VcdError(f"{words[start]} without $end") from None

    while True:
        if index >= len(words):
            raise VcdError("no $enddefinitions")
        word = words[index]
        if word == "$enddefinitions":
            index = end_of(index) + 1
            break
        if word == "$timescale":
            end = end_of(index)
            scale = "".join(words[index + 1:end])
            index = end + 1
        elif word == "$var":
            end = end_of(index)
            fields = words[index + 1:end]
            if len(fields) < 4 or not fields[1].isdigit():
                raise VcdError(f"bad $var: {' '.join(fields)}")
            width, code, name = int(fields[1]), fields[2], fields[3]
            if name in names:
                traces[name] = Trace(name, width)
                codes.setdefault(code, []).append(traces[name])
            else:
                codes.setdefault(code, [])
            index = end + 1
        elif word.startswith("$"):
            index = end_of(index) + 1
        else:
            raise VcdError(f"unexpected {word!r} in the header")

    factor = {"1ps": 1, "10ps": 10, "100ps": 100, "1ns": 1000, "10ns": 10000, "1fs": 1e-3}.get(scale)
    if factor is None:
        raise VcdError(f"unsupported timescale {scale!r}")
    missing = [name for name in names if name not in traces]
    if missing:
        raise VcdError(f"no {', '.join(missing)} in the VCD")

    # value changes
    time = 0
    while index < len(words):
        word = words[index]
        index += 1
        if word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if word == "$comment":
            index = end_of(index - 1) + 1
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:]) * factor
            except ValueError:
                raise VcdError(f"bad time {word!r}") from None
            if now < time:
                raise VcdError(f"time runs backwards at {word}")
            time = now
            continue
        if word[0] in "bB":
            if index >= len(words):
                raise VcdError(f"vector {word!r} without a signal")
            value, code = word[1:].lower(), words[index]
            index += 1
        elif word[0] in "01xXzZ":
            value, code = word[0].lower(), word[1:]
        else:
            raise VcdError(f"cannot read {word!r} at {time} ps")
        if code not in codes or not value or set(value) - set("01xz"):
            raise VcdError(f"bad change {word!r} at {time} ps")
        for trace in codes[code]:
            trace.changes.append((time, value.rjust(trace.width, "0" if value[0] == "1" else value[0])))
    return traces


def rising_edges(traces):
    return [time for time, value in traces["clk"].changes if value == "1" and time > 0]


def first_edge(traces, condition, after=0, skip=0):
    """First rising clock edge after a time where condition holds for the values just before the edge."""
    for edge in rising_edges(traces):
        if edge > after and condition({name: trace.before(edge) for name, trace in traces.items()}):
            if skip == 0:
                return edge
            skip -= 1
    raise VcdError("no edge in the VCD shows the event")


def windows(traces):
    """Start and end of each diagram, a few cycles around its event."""
    def accepted(values):
        return values["cs"] == "1" and values["ready"] == "1"

    # The first accesses of the pattern follow idle slots and a forced restore, so later ones are drawn.
    release = max(time for time, value in traces["rst_n"].changes if value == "1")
    read = first_edge(traces, lambda v: accepted(v) and v["we"] == "0", release, skip=2)
    write = first_edge(traces, lambda v: accepted(v) and v["we"] == "1" and v["m"] == "1111", release, skip=2)
    masked = first_edge(traces, lambda v: accepted(v) and v["we"] == "1" and v["m"] not in ("1111", "0000"), release)
    forced = first_edge(traces, lambda v: v["ready"] == "0" and v["cal"] == "0" and v["cs"] == "1", release)
    span = 5 * CYCLE_PS
    lead = CYCLE_PS + CYCLE_PS // 4
    return [
        ("Read", read - lead, read - lead + span, ("clk", "cs", "we", "a", "ready", "q")),
        ("Write", write - lead, write - lead + span, ("clk", "cs", "we", "a", "d", "m", "ready")),
        ("Masked write", masked - lead, masked - lead + span, ("clk", "cs", "we", "a", "d", "m", "ready")),
        ("Reset, calibration and READY", release - 2 * CYCLE_PS, release + 14 * CYCLE_PS,
         ("clk", "rst_n", "cal", "ready", "restore", "q")),
        ("Forced restore", forced - CYCLE_PS - lead, forced - CYCLE_PS - lead + span,
         ("clk", "cs", "we", "a", "ready", "restore", "row")),
    ]


def label(value):
    if "x" in value or "z" in value:
        return value[0]
    return format(int(value, 2), "X")


def draw_panel(axes, traces, title, start, end, names):
    for edge in rising_edges(traces):
        if start < edge < end:
            axes.axvline((edge - start) / 1000, color="0.85", linewidth=0.6, zorder=0)

    for row, name in enumerate(names):
        trace = traces[name]
        base = (len(names) - 1 - row) * 1.5
        if trace.width == 1:
            axes.axhspan(base, base + 1, color="0.5", alpha=0.07, linewidth=0, zorder=0)
        previous = None
        points = [(start, trace.at(start))] + [(t, v) for t, v in trace.changes if start < t < end] + [(end, None)]
        for (t0, value), (t1, _) in zip(points, points[1:]):
            x0, x1 = (t0 - start) / 1000, (t1 - start) / 1000
            if trace.width == 1:
                level = {"1": 1.0, "0": 0.0}.get(value)
                if level is None:
                    axes.fill_between([x0, x1], base, base + 1, color="0.8", linewidth=0)
                    previous = None
                    continue
                axes.plot([x0, x1], [base + level] * 2, color="k", linewidth=1)
                if previous is not None and previous != level:
                    axes.plot([x0, x0], [base + previous, base + level], color="k", linewidth=1)
                previous = level
            else:
                edge = min(0.4, (x1 - x0) / 4)
                outline = [(x0, base + 0.5), (x0 + edge, base + 1), (x1 - edge, base + 1), (x1, base + 0.5),
                           (x1 - edge, base), (x0 + edge, base), (x0, base + 0.5)]
                axes.plot(*zip(*outline), color="k", linewidth=0.8)
                if x1 - x0 > 2.5:
                    axes.text((x0 + x1) / 2, base + 0.5, label(value), ha="center", va="center", fontsize=6)
        axes.text(-0.5, base + 0.5, name.upper(), ha="right", va="center", fontsize=7)
    axes.set_xlim(0, (end - start) / 1000)
    axes.set_ylim(-0.3, len(names) * 1.5)
    axes.set_yticks([])
    axes.set_title(title, fontsize=8, loc="left")
    axes.tick_params(labelsize=6)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)


def draw(traces, png, source):
    panels = windows(traces)
    heights = [len(names) for *_, names in panels]
    figure, axes = plt.subplots(len(panels), 1, figsize=(8, 0.28 * sum(heights) + 2.2),
                                gridspec_kw={"height_ratios": heights})
    for axis, (title, start, end, names) in zip(axes, panels):
        draw_panel(axis, traces, title, start, end, names)
    axes[-1].set_xlabel("time from the start of each panel (ns)", fontsize=7)
    figure.text(0.01, 0.005, f"{source}. Behavioural macro: Q timing within the cycle is not the transistor macro's.",
                fontsize=6)
    figure.tight_layout(rect=(0.04, 0.02, 1, 1))
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", nargs="?", default="build/ctrl/sa_cal_tb.vcd")
    parser.add_argument("--out", default="doc/timing_diagrams.png")
    args = parser.parse_args(argv)
    try:
        text = Path(args.vcd).read_text()
    except OSError as error:
        raise VcdError(f"cannot read {args.vcd}: {error.strerror}") from error
    draw(read_vcd(text), args.out, f"Icarus run of tb/sa_cal_tb.sv (make ctrl_bench), {args.vcd}")


if __name__ == "__main__":
    try:
        main()
    except VcdError as error:
        print(f"timing_diagrams: {error}", file=sys.stderr)
        sys.exit(1)
