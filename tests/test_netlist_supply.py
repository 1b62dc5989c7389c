from pathlib import Path

import pytest

from model import netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLISTS = sorted(path for folder in ("cells", "benches") for path in (ROOT / folder).iterdir()
                  if path.suffix in (".spice", ".sp", ".inc"))

# corner and bench parameters that signoff sets on top of those the netlists define
SET_BY_SIGNOFF = {"vdd", "qstrike"}


def project_parameters():
    names = set(SET_BY_SIGNOFF)
    for path in NETLISTS:
        names |= netlist.parameter_names(path.read_text())
    return names


def test_project_netlists_found():
    names = {path.name for path in NETLISTS}
    assert {"sram_periphery.spice", "sram256.spice", "macro.inc", "column.inc"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_supply_read_as_a_parameter(path):
    assert netlist.late_parameter_nodes(path.read_text(), project_parameters()) == []


def test_late_supply_found_on_definition_and_instance():
    text = (CASES / "late_supply.spice").read_text()
    found = netlist.late_parameter_nodes(text, netlist.parameter_names(text))
    assert [(head, node, place, count) for head, node, place, count in found] == [
        (".subckt", "VDD", 100, 101), ("xwide", "VDD", 100, 101)]


def test_supply_first_passes():
    text = (CASES / "early_supply.spice").read_text()
    assert netlist.late_parameter_nodes(text, {"vdd"}) == []


def test_place_ninety_nine_passes():
    text = (CASES / "late_supply.spice").read_text().replace("S98 VDD", "VDD S98")
    assert netlist.late_parameter_nodes(text, {"vdd"}) == []


def test_case_is_ignored_and_continuations_joined():
    signals = " ".join(f"s{i}" for i in range(99))
    text = f".subckt wide {signals}\n+ vdd vss\n.ends\n"
    assert netlist.late_parameter_nodes(text, {"VDD"}) == [(".subckt", "vdd", 100, 101)]


def test_broken_continuation_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.late_parameter_nodes("+ VDD VSS\n", {"vdd"})
