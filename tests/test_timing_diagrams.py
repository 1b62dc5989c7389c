import pytest

from doc import timing_diagrams

HEADER = """$timescale 1ns $end
$scope module tb $end
$var reg 1 ! clk $end
$var wire 1 " cs $end
$var wire 6 # a [5:0] $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
"""

CHANGES = """#0
$dumpvars
0!
0"
bx #
$end
#10
1!
b101 #
#12
1"
#20
0!
#30
1!
0"
b1 #
"""


def traces():
    return timing_diagrams.read_vcd(HEADER + CHANGES, names=("clk", "cs", "a"))


def test_known_values_in_picoseconds():
    signals = traces()
    assert signals["clk"].changes == [(0, "0"), (10000, "1"), (20000, "0"), (30000, "1")]
    assert signals["a"].at(5000) == "xxxxxx"
    assert signals["a"].at(10000) == "000101"
    assert signals["a"].at(31000) == "000001"
    assert signals["cs"].at(11999) == "0"
    assert signals["cs"].at(12000) == "1"


def test_edges_sample_the_value_before_the_edge():
    signals = traces()
    assert timing_diagrams.rising_edges(signals) == [10000, 30000]
    # cs falls exactly at the edge of 30 ns, where it still counts as high
    assert timing_diagrams.first_edge(signals, lambda values: values["cs"] == "1") == 30000
    assert timing_diagrams.first_edge(signals, lambda values: values["a"] == "000101") == 30000
    with pytest.raises(timing_diagrams.VcdError):
        timing_diagrams.first_edge(signals, lambda values: values["cs"] == "1", skip=1)


@pytest.mark.parametrize("text", [
    HEADER + CHANGES.replace("#12", "#1x2"),
    HEADER + CHANGES.replace("1\"", "1%"),
    HEADER + CHANGES.replace("b1 #", "b12 #"),
    HEADER + CHANGES.replace("#30", "#5"),
    HEADER + CHANGES + "b1",
    HEADER.replace("$enddefinitions $end", "") + CHANGES,
    HEADER.replace("1ns", "3ns") + CHANGES,
    HEADER.replace("$upscope $end", "$upscope") ,
])
def test_garbled_vcd_fails(text):
    with pytest.raises(timing_diagrams.VcdError):
        timing_diagrams.read_vcd(text, names=("clk", "cs", "a"))


def test_missing_signal_fails():
    with pytest.raises(timing_diagrams.VcdError):
        timing_diagrams.read_vcd(HEADER + CHANGES, names=("clk", "cs", "a", "ready"))
