import math

import numpy as np
import pytest

from model import readfail


def flat_cell(current=20e-6):
    return readfail.ReadCurrent([0.0, 2.0], [current, current])


def linear_bitline(capacitance=40e-15, precharge=1.8, coupling=0.0):
    voltage = np.linspace(precharge, 0.0, 181)
    return readfail.Bitline(capacitance * (precharge - voltage), voltage, precharge - coupling * (precharge - voltage))


def test_small_swing_is_current_times_time_over_capacitance():
    # 20 uA into 40 fF for 1 ns is 0.5 V
    assert readfail.bitline_differential(flat_cell(), linear_bitline(), 1e-9) == pytest.approx(0.5)
    assert readfail.linear_differential(20e-6, 40e-15, 1e-9) == pytest.approx(0.5)
    assert readfail.discharge_time(flat_cell(), linear_bitline())[-1] == pytest.approx(3.6e-9)


def test_onset_delays_the_differential():
    assert readfail.bitline_differential(flat_cell(), linear_bitline(), 1e-9, 0.2e-9) == pytest.approx(0.4)
    assert readfail.bitline_differential(flat_cell(), linear_bitline(), 1e-9, -0.2e-9) == pytest.approx(0.6)
    assert readfail.bitline_differential(flat_cell(), linear_bitline(), 0.1e-9, 0.2e-9) == pytest.approx(0.0)


def test_coupling_to_the_other_bitline_takes_off_its_share():
    assert readfail.bitline_differential(flat_cell(), linear_bitline(coupling=0.1), 1e-9) == pytest.approx(0.45)


def test_cell_that_stops_drawing_leaves_the_bitline_where_it_stopped():
    # the cell draws 20 uA down to 1.0 V, which takes 1.6 ns, and nothing below 0.9 V
    cell = readfail.ReadCurrent([0.0, 0.9, 1.0, 2.0], [0.0, 0.0, 20e-6, 20e-6])
    assert readfail.bitline_differential(cell, linear_bitline(), 1.6e-9) == pytest.approx(0.8)
    assert readfail.bitline_differential(cell, linear_bitline(), 3e-9) == pytest.approx(0.9, abs=0.015)


def test_sense_time_beyond_the_measured_discharge_fails():
    with pytest.raises(ValueError):
        readfail.bitline_differential(flat_cell(), linear_bitline(), 4e-9)


def test_capacitance_of_the_first_swing():
    assert linear_bitline().capacitance(0.1) == pytest.approx(40e-15)
    with pytest.raises(ValueError):
        linear_bitline().capacitance(2.0)


@pytest.mark.parametrize("charge, voltage", [([0.0, 1e-15, 1e-15], [1.8, 1.7, 1.6]), ([0.0, 1e-15, 2e-15], [1.8, 1.9, 1.6]),
                                             ([1e-16, 1e-15, 2e-15], [1.8, 1.7, 1.6]), ([0.0, 1e-15], [1.8, 1.7, 1.6])])
def test_garbled_bitline_fails(charge, voltage):
    with pytest.raises(ValueError):
        readfail.Bitline(charge, voltage, [1.8] * len(voltage))


@pytest.mark.parametrize("voltage, current", [([1.0, 1.0], [1e-6, 2e-6]), ([1.0], [1e-6]), ([0.0, 1.0], [1e-6, float("nan")])])
def test_garbled_read_current_fails(voltage, current):
    with pytest.raises(ValueError):
        readfail.ReadCurrent(voltage, current)


def test_failure_probability_and_its_sign():
    # 10 mV against a 2 mV offset with 4 mV of spread is two sigma
    assert readfail.failure_probability(0.010, 0.002, 0.004) == pytest.approx(0.0227501, rel=1e-5)
    assert readfail.failure_probability(0.002, 0.010, 0.004) == pytest.approx(1 - 0.0227501, rel=1e-5)
    assert readfail.log10_failure_probability(0.010, 0.002, 0.004) == pytest.approx(math.log10(0.0227501), rel=1e-5)
    assert readfail.log10_failure_probability(1.0, 0.0, 0.001) < -200000
    with pytest.raises(ValueError):
        readfail.failure_probability(0.01, 0.0, 0.0)


def test_spreads():
    assert readfail.residual_sigma(3.2e-3) == pytest.approx(1.8475e-3, rel=1e-4)
    assert readfail.total_sigma(3e-3, 4e-3) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        readfail.residual_sigma(0.0)
    with pytest.raises(ValueError):
        readfail.total_sigma(1e-3, float("nan"))


def test_white_noise_integrated_over_the_sampling_window():
    # 10 nV/sqrt(Hz) over 100 ps: sqrt(S^2 / (2 T)) = 707 uV
    frequency = np.logspace(3, 12, 181)
    sigma = readfail.latch_noise(frequency, np.full_like(frequency, 10e-9), 100e-12)
    assert sigma == pytest.approx(707.1e-6, rel=0.01)
    # a window twice as long halves the power
    longer = readfail.latch_noise(frequency, np.full_like(frequency, 10e-9), 200e-12)
    assert longer == pytest.approx(sigma / math.sqrt(2), rel=0.01)


def test_garbled_noise_spectrum_fails():
    with pytest.raises(ValueError):
        readfail.latch_noise([1e3, 1e3], [1e-8, 1e-8], 1e-10)
    with pytest.raises(ValueError):
        readfail.latch_noise([1e3, 1e4], [1e-8, 0.0], 1e-10)
    with pytest.raises(ValueError):
        readfail.latch_noise([1e3, 1e4], [1e-8, 1e-8], 0.0)


@pytest.mark.parametrize("model, transistors", [(1.1, 1.0), (0.9, 1.0)])
def test_error_either_way_is_ten_percent(model, transistors):
    assert readfail.error_percent(model, transistors) == pytest.approx(10.0)


def test_error_needs_a_positive_transistor_value():
    with pytest.raises(ValueError):
        readfail.error_percent(1.0, -1.0)



def test_read_current_spread_adds_in_power_where_the_differential_is_linear():
    # 20 uA into 40 fF for 1 ns is 0.5 V, so 10 % of current is 50 mV, beside 50 mV of offset
    result = readfail.log10_failure_probability_spread(flat_cell(), linear_bitline(), 1e-9, 0.0, 0.1, 0.0, 0.05)
    assert result == pytest.approx(readfail.log10_failure_probability(0.5, 0.0, math.hypot(0.05, 0.05)), abs=1e-3)
    assert readfail.log10_failure_probability_spread(flat_cell(), linear_bitline(), 1e-9, 0.0, 0.0, 0.0, 0.05) == (
        pytest.approx(readfail.log10_failure_probability(0.5, 0.0, 0.05)))


def test_cells_without_current_fail_half_their_reads():
    # with a 35 % spread, Phi(-1 / 0.35) of the cells draw nothing, and a 2 mV spread fails half of those
    result = readfail.log10_failure_probability_spread(flat_cell(), linear_bitline(), 1e-9, 0.0, 0.35, 0.0, 2e-3)
    assert result == pytest.approx(math.log10(0.5 * 0.5 * math.erfc(1 / 0.35 / math.sqrt(2))), abs=0.01)
