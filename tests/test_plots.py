import pytest

from doc import plots

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_offsets_pair_each_sample_before_and_after_trim(tmp_path):
    path = write(tmp_path, ["sa_offset_trimmed,ff_hot sample 2,3.625,mV,schematic\n",
                            "sa_offset_pretrim,ff_hot sample 2,9.875,mV,schematic\n",
                            "sa_offset_pretrim,ss_cold sample 10,5.5,mV,schematic\n",
                            "sa_offset_trimmed,ss_cold sample 10,1.25,mV,schematic\n",
                            "read_access,tt,2.8,ns,layout\n"])
    assert plots.offsets(path) == {"ff_hot": {2: (9.875, 3.625)}, "ss_cold": {10: (5.5, 1.25)}}


def test_a_sample_without_its_trimmed_offset_fails(tmp_path):
    path = write(tmp_path, ["sa_offset_pretrim,ff_hot sample 2,9.875,mV,schematic\n"])
    with pytest.raises(plots.PlotError):
        plots.offsets(path)


def test_an_offset_that_names_no_sample_fails(tmp_path):
    path = write(tmp_path, ["sa_offset_pretrim,ff_hot,9.875,mV,schematic\n"])
    with pytest.raises(plots.PlotError):
        plots.offsets(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path / "values.csv")


def test_read_table_picks_vectors_by_name(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text(" time v(bl) v(xdut.xperiphery.sae)\n 0 1.8 0.1\n 1e-9 1.7 0.2\n")
    waves = plots.read_table(path, ["v(xdut.xperiphery.sae)", "v(bl)"])
    assert waves["v(xdut.xperiphery.sae)"] == ([0.0, 1e-9], [0.1, 0.2])
    assert waves["v(bl)"] == ([0.0, 1e-9], [1.8, 1.7])


def test_signal_names_drop_the_hierarchy():
    assert plots.signal_name("v(xdut.xperiphery.sae)") == "SAE"
    assert plots.signal_name("v(Q0)") == "Q0"


def test_read_table_without_a_named_vector_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text(" time v(bl)\n 0 1.8\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, ["v(sae)"])


def test_read_table_with_a_short_line_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text(" time v(bl) v(sae)\n 0 1.8 0.1\n 1e-9 1.7\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, ["v(sae)"])


def test_read_table_without_a_header_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text(" 0 1.8 0.1\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path, ["v(sae)"])
