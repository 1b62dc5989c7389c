import pytest

from doc import pfail_plot
from doc.plots import PlotError

LOG = """bl_diff_error_pct = 3.1
p_fail_log10 = -40
p_fail_pretrim_log10 = -6
p_fail_log10_1v35 = -12.5
p_fail_pretrim_log10_1v35 = -2.25
p_fail_log10_1v95 = -300
p_fail_pretrim_log10_1v95 = -40
t_sense_ns_1v35 = 1.1
"""


def lay_out(tmp_path, logs):
    """Model logs as signoff sim leaves them, one output folder per corner."""
    folders = []
    for corner, text in logs.items():
        folder = tmp_path / f"model_{corner}"
        path = folder / "spec" / "model" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)
        folders.append(folder)
    return folders


def test_read_log_pairs_each_supply_after_and_before_trim(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    assert pfail_plot.read_log(path) == {1.35: (-12.5, -2.25), 1.95: (-300.0, -40.0)}


def test_a_point_without_its_pretrim_value_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("p_fail_pretrim_log10_1v95 = -40\n", ""))
    with pytest.raises(PlotError, match="1.95"):
        pfail_plot.read_log(path)


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("= -12.5", "= -12.5e"))
    with pytest.raises(PlotError, match="not a number"):
        pfail_plot.read_log(path)


def test_a_log_without_figures_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model bench failed: ngspice exited with 1\n")
    with pytest.raises(PlotError):
        pfail_plot.read_log(path)


def test_three_corners_from_separate_runs_make_a_plot(tmp_path):
    folders = lay_out(tmp_path, {corner: LOG for corner in pfail_plot.CORNERS})
    output = tmp_path / "pfail.png"
    assert pfail_plot.main([*map(str, folders), "--label", "test", "--output", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_a_missing_corner_fails(tmp_path):
    folders = lay_out(tmp_path, {"tt": LOG, "ff_hot": LOG})
    with pytest.raises(PlotError, match="ss_cold"):
        pfail_plot.find_logs(folders)
