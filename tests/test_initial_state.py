import argparse
import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).parent.parent / "benches" / "initial_state.py"
SPEC = importlib.util.spec_from_file_location("initial_state", PATH)
initial_state = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(initial_state)


def test_word_bits_land_four_columns_apart():
    values = initial_state.held([initial_state.word("5.2=1001")])
    assert values == {(2, 5): 1, (6, 5): 0, (10, 5): 0, (14, 5): 1}


def test_cell_holding_one_swaps_every_pair():
    line, = initial_state.lines("xa", [3], [7], {(3, 7): 1})
    assert "v(xa.xcolumn3_xcell7_qb1)={0.0*vdd}" in line and "v(xa.xcolumn3_xcell7_q1)={1.0*vdd}" in line
    assert "v(xa.xcolumn3_xcell7_qb2)={0.0*vdd}" in line and "v(xa.xcolumn3_xcell7_q3)={1.0*vdd}" in line


def test_cell_holding_zero_by_default():
    line, = initial_state.lines("xa", [3], [7], {(7, 3): 1})
    assert "v(xa.xcolumn3_xcell7_q1)={0.0*vdd}" in line and "v(xa.xcolumn3_xcell7_qb2)={1.0*vdd}" in line


@pytest.mark.parametrize("text", ["5.4=1001", "16.0=1001", "5.0=101", "5.0=10x1", "5=1001", ""])
def test_bad_word_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        initial_state.word(text)
