# ----------------------------------------------------------------------------
# test_spice_data.py  tests of the ngspice output readers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import spice_data
from model.spice_data import SpiceDataError, fail, read_figures, read_wrdata


def write(tmp_path, text, name="out.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# wrdata layouts
# ----------------------------------------------------------------------------

def test_single_scale_with_names(tmp_path):
    path = write(tmp_path,
                 " time  v(out1)  i(vdd)\n"
                 " 0.0   0.10    -1e-4\n"
                 " 1e-9  0.20    -2e-4\n")
    data = read_wrdata(path, ["i(vdd)", "V(OUT1)"])
    assert np.array_equal(data["scale"], [0.0, 1e-9])
    assert np.array_equal(data["i(vdd)"], [-1e-4, -2e-4])
    assert np.array_equal(data["V(OUT1)"], [0.10, 0.20])


def test_repeated_time_point_keeps_the_first(tmp_path):
    path = write(tmp_path,
                 "time a\n"
                 "0.0   0.1\n"
                 "1e-9  0.2\n"
                 "1e-9  0.3\n"
                 "2e-9  0.4\n")
    data = read_wrdata(path, ["a"])
    assert np.array_equal(data["scale"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(data["a"], [0.1, 0.2, 0.4])


def test_paired_with_names(tmp_path):
    path = write(tmp_path,
                 "time a time b\n"
                 "0 1 0 3\n"
                 "1 2 1 4\n")
    data = read_wrdata(path, ["b", "a"])
    assert np.array_equal(data["a"], [1, 2])
    assert np.array_equal(data["b"], [3, 4])


def test_layouts_without_names(tmp_path):
    single = write(tmp_path, "0 1 3\n1 2 4\n", "single.txt")
    paired = write(tmp_path, "0 1 0 3\n1 2 1 4\n", "paired.txt")
    for path in (single, paired):
        data = read_wrdata(path, ["a", "b"])
        assert np.array_equal(data["a"], [1, 2])
        assert np.array_equal(data["b"], [3, 4])
        assert np.array_equal(data["scale"], [0, 1])


# ----------------------------------------------------------------------------
# Garbled wrdata
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, columns, message", [
    ("",                              ["a"],      "empty"),
    ("time a\n",                      ["a"],      "no data"),
    ("time a b\n0 1 2\n1 2\n",        ["a", "b"], "columns"),
    ("time a b\n0 1 2\n1 x 3\n",      ["a", "b"], "non-numeric"),
    ("time a b\n0 1 2\n1 nan 3\n",    ["a", "b"], "not finite"),
    ("time a b\n0 1 2\n1 inf 3\n",    ["a", "b"], "not finite"),
    ("time a b\n0 1 2\n",             ["a", "c"], "missing"),
    ("0 1 2\n1 2 3\n",                ["a", "b", "c"], "do not hold"),
    ("0 1 0 3\n1 2 2 4\n",            ["a", "b"], "scale"),
])
def test_bad_tables_raise(tmp_path, text, columns, message):
    path = write(tmp_path, text)
    with pytest.raises(SpiceDataError, match=message):
        read_wrdata(path, columns)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SpiceDataError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    assert issubclass(SpiceDataError, RuntimeError)


# ----------------------------------------------------------------------------
# Figures and failure exit
# ----------------------------------------------------------------------------

def test_read_figures(tmp_path):
    path = write(tmp_path,
                 "Circuit: pole1\n"
                 "Doing analysis at TEMP = 27.000000\n"
                 "pole_error_int1 = 1.25e-05\n"
                 "  settling = -3.5\n"
                 "note = pending\n"
                 "v1_peak = 0.21\n"
                 "v1_peak = 0.23\n", "run.log")
    figures = read_figures(path)
    assert figures["pole_error_int1"] == pytest.approx(1.25e-5)
    assert figures["settling"] == -3.5
    assert figures["v1_peak"] == 0.23
    assert "note" not in figures
    assert len(figures) == 3


def test_read_figures_missing_log(tmp_path):
    with pytest.raises(SpiceDataError):
        read_figures(tmp_path / "absent.log")


def test_fail_exits_with_message(capsys):
    with pytest.raises(SystemExit) as exit_info:
        fail("no crossing")
    assert exit_info.value.code == 1
    assert capsys.readouterr().err == "error: no crossing\n"


def test_run_path_needs_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice_data.run_path("pole.txt") == tmp_path / "pole.txt"
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(spice_data.SpiceDataError):
        spice_data.run_path("pole.txt")
