from pathlib import Path

import pytest

from model import netlist

CASES = Path(__file__).parent / "cases"
TEXT = (CASES / "model_sense_amp.spice").read_text()


def test_input_device_moved_onto_the_noise_nodes():
    assert netlist.gate_device(TEXT, "sense_amp", "DL") == (
        "xinput drain gate source 0 sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58")
    assert "w=8.0" in netlist.gate_device(TEXT, "sense_amp", "DLB")


def test_subcircuits_found_by_name():
    ports, devices = netlist.subckt(TEXT, "sense_amp")
    assert ports[:2] == ["DL", "DLB"] and ports[-1] == "VSS"
    assert len(devices) == 4
    assert netlist.defines(TEXT, "sense_amp") and netlist.defines(TEXT, "sense_amp_fingers")
    assert not netlist.defines(TEXT, "sense")


@pytest.mark.parametrize("cell, port", [("sense_amp_fingers", "DL"), ("sense_amp", "T4"), ("sense_amp", "CLK"),
                                        ("output_latch", "OUT")])
def test_missing_or_split_device_fails(cell, port):
    with pytest.raises(netlist.NetlistError):
        netlist.gate_device(TEXT, cell, port)


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_mismatch_header_switches_mismatch_on_with_its_seed():
    text = netlist.mismatch_header(HEADER, 104)
    assert ".param MC_MM_SWITCH=1\n" in text and ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=104\n" in text and "seed=1 " not in text


def test_mismatch_header_without_its_switch_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 104)
