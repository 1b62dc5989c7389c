import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parent.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, values, items):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(values))
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))


def config(folder, text):
    path = folder / "config.toml"
    path.write_text(text)
    return str(path)


ACCESS = '[[spec]]\nname = "read_access"\nabout = "Read access"\nmax = 8\nunit = "ns"\n'
SLACK = '[[spec]]\nname = "hold"\nabout = "Hold slack"\nmin = 0\nunit = "ns"\n'


def test_worst_is_the_largest_under_an_upper_bound_in_either_order():
    row = {"name": "read_access", "max": 8}
    low, high = ("ss_cold sample 1", 5.5, "schematic"), ("ss_cold sample 2", 6.25, "schematic")
    assert results.worst(row, [low, high])[1] == 6.25
    assert results.worst(row, [high, low])[1] == 6.25


def test_worst_is_the_smallest_under_a_lower_bound_in_either_order():
    row = {"name": "hold", "min": 0}
    low, high = ("tt", 0.07, "configured"), ("tt", 0.5, "configured")
    assert results.worst(row, [low, high])[1] == 0.07
    assert results.worst(row, [high, low])[1] == 0.07


def test_table_puts_each_corner_in_its_column(tmp_path):
    write_run(tmp_path / "run", ["read_access,tt,2.84,ns,layout\n", "read_access,ss_cold,6.07,ns,layout\n",
                                 "read_access,ff_hot,2.2,ns,layout\n"],
              [{"name": "read_access", "status": "pass"}])
    output = tmp_path / "results.rst"
    assert results.main(["--config", config(tmp_path, ACCESS), "--run", str(tmp_path / "run"),
                         "--label", "run A", str(output)]) == 0
    text = output.read_text()
    cells = text.split("   * - Read access\n")[1].splitlines()
    assert [cell.strip("- ").strip() for cell in cells[:7]] == ["at most 8", "ns", "2.84", "6.07", "2.2",
                                                                  "extracted layout", "met"]
    assert "from run A" in text


def test_a_missing_values_table_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    assert results.main(["--config", config(tmp_path, ACCESS), "--run", str(tmp_path / "run"),
                         "--label", "run A", str(tmp_path / "out.rst")]) == 1


def test_a_garbled_value_fails(tmp_path):
    write_run(tmp_path / "run", ["read_access,tt,fast,ns,layout\n"], [{"name": "read_access", "status": "pass"}])
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "run" / "spec" / "values.csv")


def test_a_report_without_its_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(results.ResultsError):
        results.read_status(path)


def test_a_row_with_no_run_says_so(tmp_path):
    write_run(tmp_path / "run", [], [])
    output = tmp_path / "results.rst"
    assert results.main(["--config", config(tmp_path, SLACK), "--run", str(tmp_path / "run"),
                         "--label", "run A", str(output)]) == 0
    assert output.read_text().rstrip().endswith("- not run")
