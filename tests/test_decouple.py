import pytest

from layout import decouple

ARRAY = """* shield_array, extracted by Magic
.subckt shield_array BL0 BLB0 WL0 WL1 VDD VSS
X0 xcolumn0_xcell0_q1 WL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 xcolumn0_xcell0_q1 xcolumn0_xcell0_qb2 3e-16
C1 xcolumn0_xcell0_q2 WLB0 2e-16
C2 xcolumn0_xcell1_q2 WLB0 1e-16
C3 BL0 xcolumn0_xcell0_q1 4e-17
C4 xcolumn0_xcell0_q1 xcolumn1_xcell0_q1 1e-17
C5 BL0 VSS 1.5e-14
C6 WL0 WLC1 2e-16
.ends
"""


def capacitors(text):
    """Capacitance between each pair of nets, summed over parallel capacitors."""
    pairs = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            pairs[(words[1], words[2])] = pairs.get((words[1], words[2]), 0.0) + float(words[3])
    return pairs


def close(value):
    return pytest.approx(value, rel=1e-6, abs=0)


def test_cell_and_own_row_coupling_stays_and_the_rest_goes_to_ground():
    out = capacitors(decouple.decouple(ARRAY))
    assert ("xcolumn0_xcell0_q1", "xcolumn0_xcell0_qb2") in out
    assert ("xcolumn0_xcell0_q2", "WLB0") in out
    assert ("BL0", "VSS") in out
    for pair in [("xcolumn0_xcell1_q2", "WLB0"), ("BL0", "xcolumn0_xcell0_q1"),
                 ("xcolumn0_xcell0_q1", "xcolumn1_xcell0_q1"), ("WL0", "WLC1")]:
        assert pair not in out


def test_grounding_keeps_every_net_capacitance():
    out = capacitors(decouple.decouple(ARRAY))
    assert out[("BL0", "VSS")] == close(1.5e-14 + 4e-17)
    grounded = {pair[0]: value for pair, value in out.items() if pair[1] == "VSS" and pair[0] != "BL0"}
    assert grounded["xcolumn0_xcell0_q1"] == close(4e-17 + 1e-17)
    assert grounded["xcolumn1_xcell0_q1"] == close(1e-17)
    assert grounded["WLB0"] == close(1e-16)
    assert grounded["WL0"] == close(2e-16) and grounded["WLC1"] == close(2e-16)


def test_a_row_line_keeps_coupling_only_to_cells_of_its_row():
    assert decouple.kept("xcell3_q2", "WLB3") and decouple.kept("WLC3", "xcell3_qb3")
    assert not decouple.kept("xcell3_q2", "WLB4") and not decouple.kept("WLB4", "xcell3_q2")


def test_a_capacitor_without_a_number_fails():
    with pytest.raises(decouple.DecoupleError):
        decouple.decouple(ARRAY.replace("3e-16", "big"))


def test_an_extraction_without_capacitors_fails():
    with pytest.raises(decouple.DecoupleError):
        decouple.decouple(".subckt x A\nX0 A A A A sky130_fd_pr__nfet_01v8\n.ends\n")
