from pathlib import Path

import pytest

from model import ngspice
from model.waveform import crossing, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_clean_log_passes():
    ngspice.check_log((CASES / "model_ngspice_clean.log").read_text())


def test_a_gmin_step_that_a_later_one_completes_passes():
    ngspice.check_log((CASES / "model_ngspice_gmin_recovered.log").read_text())


@pytest.mark.parametrize("name, words", [("model_ngspice_error.log", "no such device"),
                                         ("model_ngspice_timestep.log", "Timestep too small"),
                                         ("model_ngspice_gmin_failed.log", "gmin stepping failed")])
def test_log_of_a_void_run_fails(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.check_log((CASES / name).read_text())


def test_runs_a_deck_with_a_known_answer(tmp_path):
    # 1 kohm into 1 pF: 63.2 % of the 1.5 V step one time constant (1 ns) after it
    ngspice.run(CASES / "model_rc.sp", tmp_path, {"setup.inc": ".param level=1.5\n"})
    data = read_wrdata(tmp_path / "rc.txt")
    start = crossing(data["time"], data["v(in)"], 0.75, "rise")
    assert crossing(data["time"], data["v(out)"], 1.5 * 0.632, "rise") - start == pytest.approx(1e-9, rel=0.01)


def test_deck_that_fails_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(CASES / "model_rc_broken.sp", tmp_path, {"setup.inc": ".param level=1.5\n"})
