import pytest

from model import trim


@pytest.mark.parametrize("offset", [7.3, -7.3, 0.4, -12.9, 28.0, -28.0])
def test_residual_within_one_lsb(offset):
    code = trim.search(offset, 2.0)
    assert abs(trim.residual(offset, code, 2.0)) <= 2.0


def test_known_codes():
    # 28 mV at 2 mV a step needs 14 steps pulling toward DLB
    assert trim.search(28.0, 2.0) == 0b11101
    assert trim.search(-28.0, 2.0) == 0b01110
    assert trim.search(5.0, 2.0) == 0b10010


def test_range_runs_out_at_fifteen():
    code = trim.search(45.0, 2.0)
    assert code & 0xF == 15
    assert trim.residual(45.0, code, 2.0) == pytest.approx(15.0)


@pytest.mark.parametrize("offset, lsb", [(float("nan"), 2.0), (3.0, 0.0), (3.0, -2.0)])
def test_bad_input_fails(offset, lsb):
    with pytest.raises(ValueError):
        trim.search(offset, lsb)
