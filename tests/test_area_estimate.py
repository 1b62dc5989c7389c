import pytest

from doc import area
from model.netlist import NetlistError

LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
END sky130_fd_sc_hd__buf_4
"""

NETLIST = """
.subckt top A Y VDD VSS
xleft A mid VDD VSS half
xright mid Y VDD VSS half
xdrive Y VSS VSS VDD VDD out sky130_fd_sc_hd__buf_4
.ends
.subckt half A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
xinv A VSS VSS VDD VDD spare sky130_fd_sc_hd__inv_1
.ends
"""


def test_kit_areas_are_width_times_height():
    areas = area.kit_areas(LEF)
    assert areas["sky130_fd_sc_hd__inv_1"] == pytest.approx(1.38 * 2.72)
    assert areas["sky130_fd_sc_hd__buf_4"] == pytest.approx(2.76 * 2.72)


def test_count_multiplies_through_the_hierarchy():
    tally = area.count(area.subcircuits(NETLIST), "top", area.kit_areas(LEF))
    assert tally == {"device": 4, "sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__buf_4": 1}


def test_estimate_adds_devices_at_the_cell_density_and_the_wiring_share():
    kit = area.kit_areas(LEF)
    cells, devices, total = area.estimate({"device": 14, "sky130_fd_sc_hd__buf_4": 1}, kit)
    assert cells == pytest.approx(2.76 * 2.72)
    assert devices == pytest.approx(55.2)
    assert total == pytest.approx(area.WIRING_FACTOR * (55.2 + 2.76 * 2.72))


def test_a_missing_block_fails():
    with pytest.raises(NetlistError):
        area.count(area.subcircuits(NETLIST.replace(".subckt half", ".subckt other")), "top", area.kit_areas(LEF))


def test_a_kit_cell_the_lef_lacks_fails():
    with pytest.raises(NetlistError):
        area.count(area.subcircuits(NETLIST.replace("buf_4", "buf_16")), "top", area.kit_areas(LEF))


def test_a_lef_without_sizes_fails():
    with pytest.raises(NetlistError):
        area.kit_areas("MACRO x\nEND x\n")
