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
