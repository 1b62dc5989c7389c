"""Writes the crossing tables of doc/crossings.rst from the runs of `make crossings`."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = ".. crossing results begin"
END = ".. crossing results end"

# figures shown for each block, in table order
FIGURES = {
    "seu": ["upsets", "sec_one", "sec_zero", "sec_gap", "restore_sec_gap", "hold_sec_one", "hold_sec_zero",
            "main_one", "sec_peak"],
    "sa_offset": ["offset_before_mv", "offset_after_mv", "cal_cycles", "code_plus10", "code_minus10"],
    "periphery": ["cell_errors", "clk_to_wl_ns", "wl_to_sae_ns", "read_split_mv", "write_0_flip_ns",
                  "write_1_flip_ns", "address_margin_ns", "bitline_precharge_ns"],
    "model": ["bl_diff_error_pct"],
}

TITLES = {
    "seu": "Bit cell (seu, 100 fC)",
    "sa_offset": "Sense amplifier with trim (sa_offset, nominal)",
    "periphery": "Periphery (periphery bench)",
    "model": "Read model (model bench)",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


def read_figures(text):
    """Figures printed as `name = number`. A name printed with anything but a finite number maps to None."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        figures[name] = number if math.isfinite(number) else None
    return figures


def read_statuses(text):
    """Row description and status from the table that signoff sim writes."""
    statuses = []
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ReportError("the table has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise ReportError(f"the table header lacks Row or Status: {lines[0]}")
    row_at, status_at = header.index("Row"), header.index("Status")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReportError(f"a table line has {len(cells)} cells, not {len(header)}: {line}")
        statuses.append((cells[row_at], cells[status_at]))
    return statuses


def bench_run(folder, bench):
    """Figures and row statuses of one bench at one crossing, or an explanation of what is missing."""
    spec = folder / "spec"
    table = spec / "table.md"
    # a deck writes run.log, a command bench command.log
    logs = sorted(list((spec / bench).glob("*/run.log")) + list((spec / bench).glob("*/command.log"))) \
        if (spec / bench).is_dir() else []
    if not logs:
        return None, [], f"no run log in {spec / bench}"
    figures = {}
    for log in logs:
        figures.update(read_figures(log.read_text(errors="replace")))
    if not table.is_file():
        return figures, [], f"no table in {spec}"
    return figures, read_statuses(table.read_text()), None


def format_number(value):
    if value is None:
        return "garbled"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def verdict(statuses, problem):
    if problem:
        return f"not run: {problem}"
    failed = [f"{row}: {status}" for row, status in statuses if not status.startswith("met")]
    if not statuses:
        return "no row judged"
    return "; ".join(failed) if failed else "met"


def corner_label(corner):
    parts = [corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V"]
    if "res" in corner:
        parts.append(f"res and cap {corner['res']}")
    return ", ".join(parts)


def table(bench, corners, runs):
    """An rst list-table of one block, a line a crossing. Returns the text and the count of problems."""
    names = FIGURES[bench]
    problems = 0
    lines = [TITLES[bench], "~" * len(TITLES[bench]), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Crossing")
    lines += [f"     - {name}" for name in names]
    lines.append("     - Verdict")
    for corner in corners:
        figures, statuses, problem = runs[corner["name"]]
        lines.append(f"   * - {corner['name']} ({corner_label(corner)})")
        for name in names:
            if figures is None or name not in figures:
                lines.append("     - none")
                problems += 1
            else:
                lines.append(f"     - {format_number(figures[name])}")
                problems += figures[name] is None
        text = verdict(statuses, problem)
        problems += text != "met"
        lines.append(f"     - {text}")
    return "\n".join(lines) + "\n", problems


def drawn_blocks(config, bench, root):
    """Blocks of a bench that the configuration gives a layout, so that the run simulates their extraction."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if "deck" in bench:
        deck = root / bench["deck"]
        if not deck.is_file():
            raise ReportError(f"the deck of bench {bench['name']} is missing: {deck}")
        used = set(re.findall(r"^\.include\s+\$ROOT/cells/(\w+)\.spice", deck.read_text(), re.MULTILINE))
    elif "cell" in bench:
        used = set(bench["cell"])
    else:
        raise ReportError(f"bench {bench['name']} has neither a deck nor a cell list")
    return sorted(used & drawn)


def run_note(config_path, bench_name, drawn):
    """The sentence under a table that names its runs and the view they simulate."""
    command = f"signoff sim {config_path} {bench_name} --corner CROSSING -j 1"
    folder = f"build/crossings/CROSSING/{bench_name}"
    if drawn:
        view = f"on the extracted layout of {', '.join(drawn)}, with every other block as a schematic"
    else:
        view = "with every block as a schematic"
    return f"Each line is one run of ``{command}``, kept in ``{folder}``, {view}.\n"


def replace_results(document, results):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ReportError(f"the document must hold one '{BEGIN}' line and one '{END}' line after it")
    head = document[:document.index(BEGIN) + len(BEGIN)]
    tail = document[document.index(END):]
    return f"{head}\n\n{results}\n{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs", type=Path)
    parser.add_argument("document", type=Path)
    arguments = parser.parse_args(argv)

    config = tomllib.loads(Path(arguments.config).read_text())
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    sections, problems = [], 0
    for settings in config["bench"]:
        bench = settings["name"]
        if bench not in FIGURES:
            raise ReportError(f"no figures are chosen for bench {bench}")
        runs = {corner["name"]: bench_run(arguments.runs / corner["name"] / bench, bench) for corner in corners}
        text, count = table(bench, corners, runs)
        drawn = drawn_blocks(config, settings, Path.cwd())
        sections.append(f"{text}\n{run_note(arguments.config, bench, drawn)}")
        problems += count
    arguments.document.write_text(replace_results(arguments.document.read_text(), "\n".join(sections)))
    print(f"{arguments.document}: {len(benches)} blocks at {len(corners)} crossings, {problems} items missed or not run")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        sys.exit(f"crossings.report: {error}")
