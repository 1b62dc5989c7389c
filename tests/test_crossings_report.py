import pytest

from crossings import report

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Upsets for a 100 fC strike | at most 0 | 0 | upsets | sf_cold_1v5 | 0 | 0 | met on the schematic |
| Secondary gap after a write | at least 0.4 | 0.377 | V | sf_cold_1v5 | 0.377 | 0.377 | not met on the schematic |
"""

CORNER = {"name": "sf_cold_1v5", "process": "sf", "vdd": 1.5, "temp": -20}


def test_figures_known_answer():
    text = "probe = 1.05 at= 4.5e-10\nsec_gap = 0.377\n  upsets = 2\nstep_mv_m1_0 = -2.97\n"
    figures = report.read_figures(text)
    assert figures == {"sec_gap": 0.377, "upsets": 2.0, "step_mv_m1_0": -2.97}


@pytest.mark.parametrize("value", ["nan", "abc", "inf"])
def test_garbled_figure_is_none(value):
    assert report.read_figures(f"sec_gap = {value}\n") == {"sec_gap": None}


def test_statuses_in_order():
    statuses = report.read_statuses(TABLE)
    assert statuses == [("Upsets for a 100 fC strike", "met on the schematic"),
                        ("Secondary gap after a write", "not met on the schematic")]
    assert report.verdict(statuses, None) == "Secondary gap after a write: not met on the schematic"
    assert report.verdict(list(reversed(statuses)), None) == "Secondary gap after a write: not met on the schematic"
    assert report.verdict(statuses[:1], None) == "met"


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", TABLE.replace("| met on the schematic |", "|")])
def test_broken_table_fails(text):
    with pytest.raises(report.ReportError):
        report.read_statuses(text)


def write_run(folder, bench, log, table=TABLE, name="run.log"):
    run = folder / "spec" / bench / "sf_cold_1v5"
    run.mkdir(parents=True)
    (run / name).write_text(log)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)


def test_table_places_each_figure_under_its_name(tmp_path):
    write_run(tmp_path, "seu", "sec_gap = 0.377\nsec_one = 0.91\nupsets = 0\n")
    runs = {"sf_cold_1v5": report.bench_run(tmp_path, "seu")}
    text, problems = report.table("seu", [CORNER], runs)
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.splitlines()
             if line.strip().startswith(("* -", "- "))]
    width = len(report.FIGURES["seu"]) + 2
    header, row = cells[:width], cells[width:]
    assert row[header.index("sec_gap")] == "0.377"
    assert row[header.index("sec_one")] == "0.91"
    assert row[header.index("sec_zero")] == "none"
    assert row[0].startswith("sf_cold_1v5 (sf, -20 C, 1.5 V")
    # a missing figure and an unmet row both count
    assert problems == len(report.FIGURES["seu"]) - 3 + 1


def test_missing_run_is_recorded(tmp_path):
    runs = {"sf_cold_1v5": report.bench_run(tmp_path / "nothing", "seu")}
    text, problems = report.table("seu", [CORNER], runs)
    assert "not run: no run log" in text
    assert problems == len(report.FIGURES["seu"]) + 1


def test_results_replaced_between_markers():
    document = f"Intro\n\n{report.BEGIN}\n\nold\n\n{report.END}\n\nCauses\n"
    new = report.replace_results(document, "new table\n")
    assert "old" not in new and "new table" in new
    assert new.startswith("Intro") and new.endswith("Causes\n")
    with pytest.raises(report.ReportError):
        report.replace_results("Intro without markers\n", "new table\n")


def test_command_bench_log_is_read(tmp_path):
    write_run(tmp_path, "model", "bl_diff_error_pct = 2.32\n", name="command.log")
    figures, statuses, problem = report.bench_run(tmp_path, "model")
    assert figures == {"bl_diff_error_pct": 2.32} and problem is None


def test_drawn_blocks_from_deck_and_cell_list(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "seu.sp").write_text(
        "* seu\n.include $ROOT/cells/shield_cell.spice\n.include $ROOT/cells/wl_driver.spice\n"
        "* .include $ROOT/cells/shield_array.spice\n")
    config = {"cell": [{"name": "shield_cell", "layout": "a.gds"}, {"name": "shield_array", "layout": "b.gds"},
                       {"name": "wl_driver", "layout": ""}]}
    assert report.drawn_blocks(config, {"name": "seu", "deck": "benches/seu.sp"}, tmp_path) == ["shield_cell"]
    assert report.drawn_blocks(config, {"name": "model", "cell": ["wl_driver", "shield_array"]}, tmp_path) \
        == ["shield_array"]
    assert report.drawn_blocks({}, {"name": "seu", "deck": "benches/seu.sp"}, tmp_path) == []


def test_drawn_blocks_missing_deck_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.drawn_blocks({}, {"name": "seu", "deck": "benches/none.sp"}, tmp_path)
    with pytest.raises(report.ReportError):
        report.drawn_blocks({}, {"name": "odd"}, tmp_path)


def test_run_note_names_command_and_view():
    note = report.run_note("crossings/sram.toml", "seu", ["shield_cell"])
    assert "signoff sim crossings/sram.toml seu --corner CROSSING -j 1" in note
    assert "build/crossings/CROSSING/seu" in note and "extracted layout of shield_cell" in note
    assert "every block as a schematic" in report.run_note("crossings/sram.toml", "sa_offset", [])
