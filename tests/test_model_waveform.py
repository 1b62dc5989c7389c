from pathlib import Path

import numpy as np
import pytest

from model.waveform import MeasurementError, crossing, falling_segment, read_wrdata, value_at, vector

CASES = Path(__file__).parent / "cases"


def test_reads_vectors_by_name():
    data = read_wrdata(CASES / "model_column_read.txt")
    assert list(data) == ["time", "v(wl)", "v(bl)", "v(blb)", "v(dl)", "v(dlb)"]
    assert len(data["time"]) == 101
    assert data["time"][-1] == pytest.approx(5e-9)
    assert data["v(bl)"][-1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["model_wrdata_ragged.txt", "model_wrdata_text.txt", "model_wrdata_header_only.txt",
                                  "model_wrdata_nan.txt", "model_no_such_file.txt"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="v\\(sae\\)"):
        vector(read_wrdata(CASES / "model_column_read.txt"), "v(sae)")


def test_crossings_of_a_pulse():
    # WL pulses from 0.5 to 1.0 ns (edges 0.1 ns long), then rises over 3.1 to 3.3 ns
    data = read_wrdata(CASES / "model_column_read.txt")
    time, wl = data["time"], data["v(wl)"]
    assert crossing(time, wl, 0.9, "rise") == pytest.approx(0.55e-9)
    assert crossing(time, wl, 0.9, "fall") == pytest.approx(0.95e-9)
    assert crossing(time, wl, 0.9, "rise", after=1e-9) == pytest.approx(3.2e-9)
    assert crossing(time, wl, 0.45, "rise", after=1e-9) == pytest.approx(3.15e-9)
    with pytest.raises(MeasurementError):
        crossing(time, wl, 0.9, "fall", after=1e-9)
    with pytest.raises(ValueError):
        crossing(time, wl, 0.9, "up")


def test_value_at_interpolates_and_stays_inside_the_run():
    time, values = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 0.0])
    assert value_at(time, values, 0.25) == pytest.approx(0.5)
    assert value_at(time, values, 2.5) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        value_at(time, values, 3.5)
    with pytest.raises(MeasurementError):
        value_at(np.array([0.0, 1.0, 1.0]), values, 0.5)


def test_falling_segment_ends_where_the_fall_stops():
    time = np.arange(8.0)
    values = np.array([2.0, 2.0, 1.5, 1.0, 0.5, 0.5, 0.2, 0.1])
    segment_time, segment_values = falling_segment(time, values, 1.0, 0.0)
    assert list(segment_time) == [1.0, 2.0, 3.0, 4.0]
    assert list(segment_values) == [2.0, 1.5, 1.0, 0.5]
    _, segment_values = falling_segment(time, values, 1.0, 1.2)
    assert list(segment_values) == [2.0, 1.5, 1.0]
    with pytest.raises(MeasurementError):
        falling_segment(time, values, 4.0, 0.0)
