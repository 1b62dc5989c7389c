import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SOURCES = [ROOT / "rtl" / "sa_cal.sv", ROOT / "tb" / "macro_cpu.sv", ROOT / "tb" / "stimulus.sv"]
PERIOD = 25e-9
INSIDE_UA = 50.0
OUTSIDE_UA = 400.0

CLOCK_AT = re.compile(r"^\.meas tran clock_at(\d+) when v\(CLK\)='vdd/2' rise=1 td=([\d.]+)n$")
Q_AT = re.compile(r"^\.meas tran q_at(\d+) when v\(Q(\d)\)='vdd/2' (rise|fall)=1 td=([\d.]+)n$")
CHARGE = re.compile(r"^\.meas tran charge(\d+) integ i\(vmeter\) from=([\d.]+)n to=([\d.]+)n$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimulus")
    program = folder / "macro_function.vvp"
    deck = folder / "macro_function.inc"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "stimulus", "-Pstimulus.PATTERN=0",
                    "-Pstimulus.RESTORE_CYCLES=512", "-Pstimulus.ALL_COLUMNS=1", *map(str, SOURCES)],
                   check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(program), f"+output={deck}"], check=True, capture_output=True, cwd=folder)
    return deck.read_text().splitlines()


def transitions(lines):
    """Each timed bit as (read edge in s, bit, direction), in the order generated."""
    edges = {}
    found = []
    for line in lines:
        if match := CLOCK_AT.match(line):
            edges[int(match[1])] = float(match[2]) * 1e-9 + 2e-9
        if match := Q_AT.match(line):
            found.append((max(edges.values()), int(match[2]), match[3]))
    return found


def windows(lines):
    return [(float(match[2]) * 1e-9, float(match[3]) * 1e-9) for line in lines if (match := CHARGE.match(line))]


def figure_lines(lines):
    keep = ("clock_at", "q_at", "clock_to_q", "charge", "metered_charge", "metered_current")
    return [line for line in lines if line.startswith(".meas tran ") and line.split()[2].startswith(keep)]


def deck_lines(names):
    deck = (ROOT / "benches" / "macro_function.sp").read_text().splitlines()
    found = [line for line in deck if line.startswith(".meas tran ") and line.split()[2] in names]
    assert len(found) == len(names)
    return found


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def run(tmp_path, lines, delay, errors=0, measures=None):
    """Runs the generated measures on ideal waveforms: Q bits cross half supply delay(edge, bit) after the edge
    that takes their read, and the supply draws INSIDE_UA in every metered cycle and OUTSIDE_UA elsewhere."""
    found = transitions(lines)
    end = max(edge for edge, _, _ in found) + 2 * PERIOD
    sources = []
    for bit in range(4):
        moves = sorted((edge + delay(edge, bit), direction) for edge, moved, direction in found if moved == bit)
        level = 0.0 if moves[0][1] == "rise" else 1.8
        points = [(0.0, level)]
        for at, direction in moves:
            points += [(at - 50e-12, level), (at + 50e-12, 1.8 - level)]
            level = 1.8 - level
        sources.append(f"vq{bit} Q{bit} 0 pwl({pwl(points)})")
    merged = []
    for start, stop in windows(lines):
        if merged and start - merged[-1][1] < 1e-12:
            merged[-1] = (merged[-1][0], stop)
        else:
            merged.append((start, stop))
    current = [(0.0, OUTSIDE_UA * 1e-6)]
    for start, stop in merged:
        current += [(start - 1e-12, OUTSIDE_UA * 1e-6), (start + 1e-12, INSIDE_UA * 1e-6),
                    (stop - 1e-12, INSIDE_UA * 1e-6), (stop + 1e-12, OUTSIDE_UA * 1e-6)]
    deck = ["macro_function figures on ideal waveforms", ".param vdd=1.8",
            "vclock CLK 0 pulse(0 1.8 4.95n 0.1n 0.1n 12.4n 25n)", "rclock CLK 0 1meg",
            *sources, *(f"rq{bit} Q{bit} 0 1meg" for bit in range(4)),
            "vsupply VDD 0 1.8", "vmeter VDD VDD_MACRO 0", f"iload VDD_MACRO 0 pwl({pwl(current)})",
            f".tran 0.05n {end * 1e9:.3f}n", f".meas tran bit_errors param='{errors}'",
            *(measures if measures is not None else figure_lines(lines)),
            *deck_lines(["access_ns", "idd_ua"]), ".end"]
    path = tmp_path / "figures.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = match[2]
    return figures


def number(figures, name):
    assert name in figures, f"{name} not printed"
    return float(figures[name])


def test_pattern_within_budget(generated):
    cycles = int(re.search(r"over (\d+) cycles", "\n".join(generated))[1])
    assert cycles <= 90
    summary = next(line for line in generated if "reads timed" in line)
    assert summary == "* 33 reads timed on 130 bits of Q, 1 untimed, and 32 cycles metered"


def test_every_timed_bit_starts_from_its_complement(generated):
    found = transitions(generated)
    assert len(found) == 130
    for bit in range(4):
        directions = [direction for _, moved, direction in found if moved == bit]
        assert all(first != second for first, second in zip(directions, directions[1:]))


def test_metered_cycles_are_the_inverse_pass(generated):
    spans = windows(generated)
    assert len(spans) == 32
    assert all(stop - start == pytest.approx(PERIOD) for start, stop in spans)
    assert all(second[0] >= first[1] - 1e-12 for first, second in zip(spans, spans[1:]))


def test_known_answer(generated, tmp_path):
    figures = run(tmp_path, generated, lambda edge, bit: 3.0e-9 + 0.2e-9 * bit)
    assert number(figures, "access_ns") == pytest.approx(3.6, abs=0.01)
    assert number(figures, "idd_ua") == pytest.approx(INSIDE_UA, rel=0.005)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_read_in_either_order(generated, tmp_path, slow_first):
    edges = sorted({edge for edge, _, _ in transitions(generated)})
    early, late = edges[1], edges[-1]
    slow, fast = (early, late) if slow_first else (late, early)

    def delay(edge, bit):
        if edge == slow and bit == 2:
            return 6.5e-9
        if edge == fast and bit == 1:
            return 4.5e-9
        return 3.0e-9

    assert number(run(tmp_path, generated, delay), "access_ns") == pytest.approx(6.5, abs=0.01)


def test_a_wrong_bit_voids_both_figures(generated, tmp_path):
    figures = run(tmp_path, generated, lambda edge, bit: 3.0e-9, errors=1)
    assert number(figures, "access_ns") > 1000
    assert number(figures, "idd_ua") > 1e6


def test_missing_crossing_fails(generated, tmp_path):
    found = transitions(generated)
    last = found[-1]
    # the last timed bit never crosses, so its measure and every figure folded from it fail
    lines = figure_lines(generated)
    index = max(i for i, line in enumerate(lines) if line.startswith(".meas tran q_at"))
    lines[index] = lines[index].replace(f"td={(last[0] - 2e-9) * 1e9:.3f}n", "td=100000n")
    figures = run(tmp_path, generated, lambda edge, bit: 3.0e-9, measures=lines)
    assert figures.get("access_ns") == "failed"


def test_missing_measures_fail(generated, tmp_path):
    lines = [line for line in figure_lines(generated) if not line.startswith((".meas tran clock_to_q_worst",
                                                                              ".meas tran metered_current"))]
    figures = run(tmp_path, generated, lambda edge, bit: 3.0e-9, measures=lines)
    assert "access_ns" not in figures or figures["access_ns"] == "failed"
    assert "idd_ua" not in figures or figures["idd_ua"] == "failed"
