import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SOURCES = [ROOT / "rtl" / "sa_cal.sv", ROOT / "tb" / "macro_cpu.sv", ROOT / "tb" / "stimulus.sv"]
PERIOD = 25.0


def build(folder, pattern, output=True):
    program = folder / f"stimulus{pattern}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "stimulus", f"-Pstimulus.PATTERN={pattern}",
                    "-Pstimulus.RESTORE_CYCLES=4096", "-Pstimulus.ALL_COLUMNS=0", *map(str, SOURCES)],
                   check=True, capture_output=True)
    deck = folder / f"column{pattern}.inc"
    arguments = ["vvp", "-n", str(program)] + ([f"+output={deck}"] if output else [])
    run = subprocess.run(arguments, capture_output=True, text=True)
    return run, deck


@pytest.fixture(scope="module")
def column(tmp_path_factory):
    run, deck = build(tmp_path_factory.mktemp("stimulus"), 1)
    assert run.returncode == 0, run.stdout + run.stderr
    return deck.read_text()


def high_intervals(text, node):
    """The (start, end) times in ns where the named ideal source sits at the supply."""
    match = re.search(rf"^vfront_{node} .*?\)$", text, re.M | re.S)
    assert match, node
    points = re.findall(r"([\d.]+)n\s+(\{vdd\}|0)", match.group(0))
    intervals, start = [], None
    for (time, _), (_, level) in zip(points[0::2], points[1::2]):
        if level == "{vdd}":
            start = float(time)
        else:
            intervals.append((start, float(time)))
            start = None
    if start is not None:
        intervals.append((start, None))
    return intervals


def measures(text):
    return dict(re.findall(r"^\.meas tran (\w+) (.*)$", text, re.M))


def test_reads_are_the_judged_column_with_the_right_high_line(column):
    found = measures(column)
    # row 15 reads 1 twice, then row 0 reads 0 twice
    assert [found[f"high_sae{read}"].split()[1] for read in range(4)] == ["v(BL1)", "v(BL1)", "v(BLB1)", "v(BLB1)"]
    assert [found[f"low_sae{read}"].split()[1] for read in range(4)] == ["v(BLB1)", "v(BLB1)", "v(BL1)", "v(BL1)"]
    assert "v(WL15)" in found["wl_at1"] and "v(WL0)" in found["wl_at2"]
    assert "high_sae4" not in found


def test_front_end_known_answer(column):
    # calibration from the first edge at 5 ns, first access at 180 ns, writes and reads alternating after it
    assert high_intervals(column, "READ_CYCLE")[:4] == [(205.0, 230.0), (255.0, 280.0), (305.0, 330.0),
                                                       (355.0, 380.0)]
    assert high_intervals(column, "WRITE_CYCLE")[:2] == [(180.0, 205.0), (230.0, 255.0)]
    assert high_intervals(column, "SENSE_ON")[0] == (5.0, 155.0)
    assert high_intervals(column, "WL_ON") == [(180.0, None)]
    assert high_intervals(column, "HIGH3") == [(180.0, 280.0)]
    assert high_intervals(column, "HIGH0") == [(5.0, 180.0), (280.0, None)]
    # column 1 for every judged access, column 0 and then column 2 for the half-selects
    assert high_intervals(column, "A0_Q")[0] == (30.0, 230.0)
    assert high_intervals(column, "A1_Q") == [(330.0, 355.0)]


def test_controller_checked_in_calibration_and_after(column):
    found = measures(column)
    checks = {}
    for name, text in found.items():
        if name.startswith("controller_check"):
            node, at = re.match(r"find v\((\w+)\) at=([\d.]+)n", text).groups()
            index = int(name.removeprefix("controller_check"))
            checks[(node, float(at))] = found[f"controller_error{index}"]
    # READY low and CAL high in the first cycle, READY high and CAL low in the last
    assert ">" in checks[("READY", 17.5)] and "<" in checks[("CAL", 17.5)]
    assert "<" in checks[("READY", 367.5)] and ">" in checks[("CAL", 367.5)]
    assert max(at for _, at in checks) < 380.0


def test_reference_pattern_reads_three_times(tmp_path):
    run, deck = build(tmp_path, 4)
    assert run.returncode == 0
    found = measures(deck.read_text())
    assert [found[f"high_sae{read}"].split()[1] for read in range(3)] == ["v(BL1)", "v(BLB1)", "v(BL1)"]
    assert "high_sae3" not in found


def test_missing_output_fails(tmp_path):
    run, deck = build(tmp_path, 1, output=False)
    assert "give +output=FILE" in run.stdout + run.stderr
    assert not deck.exists()


def test_decision_is_the_first_output_to_fall(column):
    found = measures(column)
    assert all("when v(DECISION)='vdd/2' fall=1" in found[f"high_decision{read}"] for read in range(4))


def probe_line():
    text = (ROOT / "benches" / "column.inc").read_text()
    return next(line for line in text.splitlines() if line.lower().startswith("bdecision"))


@pytest.mark.parametrize("first, second", [("OUT0", "OUTN0"), ("OUTN0", "OUT0")])
def test_decision_probe_known_answer(tmp_path, first, second):
    # the first output falls from 10 ns to 11 ns, the other 5 ns later: the probe crosses vdd/2 at 10.5 ns
    deck = ["decision probe", ".param vdd=1.5", "vground VSS 0 0",
            f"v{first} {first} VSS pwl(0 1.5 10n 1.5 11n 0)", f"v{second} {second} VSS pwl(0 1.5 15n 1.5 16n 0)",
            probe_line(), ".tran 0.01n 20n", ".meas tran decided when v(DECISION)='vdd/2' fall=1", ".end"]
    path = tmp_path / "probe.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    decided = re.search(r"^decided\s*=\s*(\S+)", result.stdout, re.M)
    assert decided, result.stdout + result.stderr
    assert float(decided[1]) == pytest.approx(10.5e-9, abs=0.02e-9)


def test_decision_probe_without_outputs_fails(tmp_path):
    deck = ["decision probe", ".param vdd=1.5", "vground VSS 0 0", probe_line(), ".tran 0.01n 20n",
            ".meas tran decided when v(DECISION)='vdd/2' fall=1", ".end"]
    path = tmp_path / "probe.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert not re.search(r"^decided\s*=\s*\d", result.stdout, re.M)


def test_neighbour_lines_read_at_sae(column):
    found = measures(column)
    for read, start in enumerate([205.0, 255.0, 305.0, 355.0]):
        at_sae = f"when v(SAE)='vdd/2' rise=1 td={start:.3f}n"
        assert found[f"beside_bl_sae{read}"] == f"find v(BLB0) {at_sae}"
        assert found[f"beside_blb_sae{read}"] == f"find v(BL2) {at_sae}"
    assert "max(neighbour_sag_most_fold2, sag3)" in found["neighbour_sag_most_fold3"]


def sag_lines(column):
    names = ("beside_bl_sae", "beside_blb_sae", "sag", "neighbour_sag_most")
    lines = [line for line in column.splitlines()
             if line.startswith(".meas tran ") and line.split()[2].startswith(names)]
    bench = (ROOT / "benches" / "column_mc.sp").read_text()
    return lines + [line for line in bench.splitlines() if line.startswith(".meas tran neighbour_sag_mv ")]


READS = [205.0, 255.0, 305.0, 355.0]


def sae_line():
    """SAE rising 3 ns into every read and falling at the end of its high phase."""
    points = ["0 0"]
    for start in READS:
        points += [f"{start + 2.95}n 0", f"{start + 3.05}n 1.5", f"{start + 12.5}n 1.5", f"{start + 12.6}n 0"]
    return f"vsae SAE VSS pwl({' '.join(points)})"


def sagging_line(node, sags):
    """A bitline at 1.5 V that sags linearly from 1 ns into a read to the given depth in mV at SAE, and then to
    twice that depth 1 ns after SAE, before it recovers."""
    points = ["0 1.5"]
    for read, depth in sorted(sags.items()):
        start = READS[read]
        points += [f"{start + 1}n 1.5", f"{start + 3}n {1.5 - depth / 1000}", f"{start + 4}n {1.5 - 2 * depth / 1000}",
                   f"{start + 5}n 1.5"]
    return f"v{node} {node} VSS pwl({' '.join(points)})"


def run_sag(tmp_path, column, sources):
    deck = ["neighbour sag", ".param vdd=1.5", "vground VSS 0 0", sae_line(), *sources, ".tran 0.05n 380n",
            *sag_lines(column), ".end"]
    path = tmp_path / "sag.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    sag = re.search(r"^neighbour_sag_mv\s*=\s*([-+]?\d\S*)", result.stdout, re.M)
    return float(sag[1]) if sag else None


@pytest.mark.parametrize("deep, shallow", [("BLB0", "BL2"), ("BL2", "BLB0")])
def test_neighbour_sag_known_answer(tmp_path, column, deep, shallow):
    # 120 mV at SAE in the second read, 80 mV in the fourth; the deeper swing after SAE is left out
    sources = [sagging_line(deep, {1: 120.0}), sagging_line(shallow, {3: 80.0})]
    assert run_sag(tmp_path, column, sources) == pytest.approx(120.0, abs=2.0)


def test_neighbour_sag_later_read_deeper(tmp_path, column):
    sources = [sagging_line("BLB0", {0: 40.0}), sagging_line("BL2", {2: 90.0})]
    assert run_sag(tmp_path, column, sources) == pytest.approx(90.0, abs=2.0)


def test_neighbour_sag_without_a_line_fails(tmp_path, column):
    assert run_sag(tmp_path, column, [sagging_line("BLB0", {1: 120.0})]) is None


@pytest.fixture(scope="module")
def strike(tmp_path_factory):
    run, deck = build(tmp_path_factory.mktemp("strike"), 5)
    assert run.returncode == 0, run.stdout + run.stderr
    return deck.read_text()


def test_strike_sources_and_polarity(strike):
    sources = re.findall(r"^istrike(\d+) (\S+) (\S+) exp\(0 \{istrike\} ([\d.]+)n 45p ([\d.]+)n 145p\)$", strike, re.M)
    # Q1 and QB1 lose charge at 1 and gain it at 0, Q2 and QB2 always gain it
    assert [(first, second) for _, first, second, _, _ in sources] == [
        ("xcolumn.xcell15_q1", "VSS"), ("VDD", "xcolumn.xcell0_q1"),
        ("xcolumn.xcell15_qb1", "VSS"), ("VDD", "xcolumn.xcell0_qb1"),
        ("VDD", "xcolumn.xcell15_q2"), ("VDD", "xcolumn.xcell0_q2"),
        ("VDD", "xcolumn.xcell15_qb2"), ("VDD", "xcolumn.xcell0_qb2")]
    assert all(rise == fall for _, _, _, rise, fall in sources)
    assert [float(at) for _, _, _, at, _ in sources[::2]] == [260.0, 385.0, 510.0, 635.0]


def test_strikes_fall_in_hold_after_fresh_writes(strike):
    # the restore of row 0 takes the first idle cycle, and no row line opens in a strike cycle
    for node in ("WL_ON", "CUT_ON"):
        for start, end in high_intervals(strike, node):
            assert all(not (start <= at - 5.0 < (end or 1e9)) for at in (260.0, 385.0, 510.0, 635.0)), node
    assert high_intervals(strike, "CUT_ON")[0] == (180.0, 255.0)
    assert high_intervals(strike, "WRITE_CYCLE")[:2] == [(205.0, 255.0), (330.0, 380.0)]


def test_strike_marker_has_a_breakpoint_at_every_strike(strike):
    marker = re.search(r"^vstrike_marker .*?\)$", strike, re.M | re.S).group(0)
    for at in (260.0, 385.0, 510.0, 635.0):
        assert f" {at:.3f}n 0 {at + 0.02:.3f}n 1" in marker


def test_upset_follows_its_read_check(strike):
    lines = [line.split()[2] for line in strike.splitlines() if line.startswith(".meas tran ")]
    for index in range(8):
        found = measures(strike)[f"upset{index}"]
        q_error = re.search(r"q_error\d+", found).group(0)
        assert lines.index(q_error) < lines.index(f"upset{index}")
        assert lines.index(f"struck_read_error{index}") < lines.index(f"upset{index}")
    assert "upset8" not in measures(strike)
    assert "struck_upsets_part0" in measures(strike)


def neighbour_window(bench):
    """The (from, to) times in ns of the neighbour checks in a column deck."""
    text = (ROOT / "benches" / bench).read_text()
    windows = set(re.findall(r"^\.meas tran neighbour_\w+ (?:min|max) .* from=([\d.]+)n to=([\d.]+)n$", text, re.M))
    assert len(windows) == 1, windows
    start, end = windows.pop()
    return float(start), float(end)


def first_access(text):
    match = re.search(r"^\.param t_first_access=([\d.]+)n", text, re.M)
    assert match
    return float(match[1])


@pytest.mark.parametrize("bench, fixture", [("column_mc.sp", "column"), ("column_strike.sp", "strike")])
def test_neighbour_check_ends_at_or_before_the_first_access(request, bench, fixture):
    # the neighbours are judged as the restore at the start left them, so calibration must not run past the window
    start, end = neighbour_window(bench)
    assert start < end <= first_access(request.getfixturevalue(fixture))


def test_first_access_known_answer(column, strike):
    assert first_access(column) == 180.0 and first_access(strike) == 205.0


def test_first_access_missing_fails():
    with pytest.raises(AssertionError):
        first_access(".param t_last_access=380.000n\n")
