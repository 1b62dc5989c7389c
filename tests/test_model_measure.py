from pathlib import Path

import pytest

from model import measure
from model.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_column_differential_after_wl():
    # WL crosses 0.9 V at 3.2 ns, after an earlier pulse, and BL falls 1 V/ns from there
    data = read_wrdata(CASES / "model_column_read.txt")
    assert measure.column_differential(data, 1.8, [1e-9, 0.5e-9]) == pytest.approx([1.0, 0.5])


def test_column_read_the_wrong_way_fails():
    with pytest.raises(MeasurementError, match="wrong way"):
        measure.column_differential(read_wrdata(CASES / "model_column_wrong_way.txt"), 1.8, [1e-9])


def test_bitline_from_a_known_discharge():
    # 10 uA from 3.0 ns (ramped over 20 ps) into 20 fF precharged to 1.84 V, with BLB following at 2 %
    bitline = measure.bitline(read_wrdata(CASES / "model_discharge.txt"), 10e-6)
    assert bitline.precharge == pytest.approx(1.84)
    assert bitline.capacitance(0.1) == pytest.approx(20e-15, rel=1e-6)
    assert bitline.capacitance(1.5) == pytest.approx(20e-15, rel=1e-6)
    assert bitline.voltage[-1] == pytest.approx(0.0, abs=0.03)
    assert (bitline.other[-1] - bitline.voltage[-1]) == pytest.approx(0.98 * (1.84 - bitline.voltage[-1]))


def test_read_current_levels_onset_and_characteristic():
    # 100 uA once WL is up, reached over 27.2 to 27.3 ns (WL 50 % at 27.2 ns), and 100 uA * V / 0.6 V below 0.6 V,
    # with 0.9 uA of bitline displacement current against the ramp down and with the ramp up
    current, settled, onset, levels = measure.read_current(read_wrdata(CASES / "model_read_current.txt"), 1.8)
    assert settled == pytest.approx(100e-6)
    assert onset == pytest.approx(50e-12, abs=0.5e-12)
    assert current.at(0.3) == pytest.approx(50e-6, rel=1e-3)
    assert current.at(1.5) == pytest.approx(100e-6)
    assert levels["q2"] == pytest.approx(0.35)
    assert levels["qb2"] == pytest.approx(1.26)


def test_read_current_of_a_cell_the_write_missed_fails():
    with pytest.raises(MeasurementError, match="write"):
        measure.read_current(read_wrdata(CASES / "model_read_current_unwritten.txt"), 1.8)


def test_sampling_window():
    # clock 50 % at 1.2 ns; the drains fall 4 V/ns under 1.8 V outputs and a 0.8 V threshold, so 1.4 ns
    data = read_wrdata(CASES / "model_integration.txt")
    window, tail, drain = measure.sampling_window(data, 1.8)
    assert window == pytest.approx(200e-12, rel=1e-3)
    assert tail == pytest.approx(0.8, abs=1e-3)
    assert drain == pytest.approx(1.4, abs=1e-3)

    # the two sides of the amplifier in the other order give the same window
    swapped = dict(data)
    swapped["v(xsense.drain_dl)"], swapped["v(xsense.drain_dlb)"] = data["v(xsense.drain_dlb)"], data["v(xsense.drain_dl)"]
    swapped["v(out)"], swapped["v(out_n)"] = data["v(out_n)"], data["v(out)"]
    assert measure.sampling_window(swapped, 1.8) == pytest.approx((window, tail, drain))


def test_sense_time_from_the_clock_edge():
    # clock 50 % at 1.05 ns, WL at 3.05 ns, SAE at 3.85 ns
    data = read_wrdata(CASES / "model_sense_time.txt")
    assert measure.sense_time(data, 1.8) == pytest.approx((2.0e-9, 0.8e-9), abs=1e-12)


def test_sae_before_wl_fails():
    with pytest.raises(MeasurementError, match="before WL"):
        measure.sense_time(read_wrdata(CASES / "model_sense_time_early_sae.txt"), 1.8)


def test_offsets_and_trim_step():
    # amplifier 0 steps 1.5 mV a code, amplifier 1 steps 1.5 mV a code from -2 mV
    offsets = measure.offsets((CASES / "model_offset.log").read_text(), 2, (-8, 0, 8))
    assert offsets[0] == pytest.approx([4.03125e-3, -2.03125e-3])
    assert measure.trim_step(offsets) == pytest.approx(1.5e-3)


def test_a_trim_that_moves_the_offset_the_wrong_way_fails():
    offsets = measure.offsets((CASES / "model_offset.log").read_text(), 2, (-8, 0, 8))
    offsets[-8], offsets[8] = offsets[8], offsets[-8]
    with pytest.raises(MeasurementError, match="wrong way"):
        measure.trim_step(offsets)


def test_a_missing_or_clipped_offset_fails():
    log = (CASES / "model_offset.log").read_text()
    with pytest.raises(MeasurementError, match="amplifier 2"):
        measure.offsets(log, 3, (0,))
    with pytest.raises(MeasurementError, match="window edge"):
        measure.offsets(log.replace("16.03125", "63.96875"), 2, (-8,))
    with pytest.raises(MeasurementError, match="garbled"):
        measure.offsets(log.replace("4.03125", "4.0x"), 2, (0,))


def test_row_currents_of_every_cell():
    currents = measure.row_currents(read_wrdata(CASES / "model_row_currents.txt"), 1.8)
    assert currents == pytest.approx([100e-6 + k * 1e-6 for k in range(16)])


def test_a_row_cell_without_read_current_fails(tmp_path):
    text = (CASES / "model_row_currents.txt").read_text().splitlines()
    rows = [text[0]] + [line.rsplit(" ", 1)[0] + " 0.0" for line in text[1:]]
    path = tmp_path / "row.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="write did not take"):
        measure.row_currents(read_wrdata(path), 1.8)
