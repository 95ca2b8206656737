# ----------------------------------------------------------------------------
# test_sweep.py  model SNDR sweep, its parameters and its CSV
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from model import sweep
from model.mash import G1, G2, IDEAL_STAGE1, IDEAL_STAGE2, Integrator, dbfs

EXAMPLE = Path(__file__).resolve().parent / "cases" / "model_parameters_example.json"


def write_parameters(path, corner="tt", **changes):
    values = json.loads(EXAMPLE.read_text())
    values["corner"] = corner
    for key, value in changes.items():
        if "." in key:
            stage, name = key.split(".")
            values[stage][name] = value
        else:
            values[key] = value
    path.write_text(json.dumps(values))
    return path


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_example_parameters_read_back():
    parameters = sweep.read_parameters(EXAMPLE)
    assert parameters["corner"] == "tt"
    assert parameters["stage1"] == Integrator(G1, pole_error=3e-5, gain_error=-1e-3,
                                              settling=1e-5)
    assert parameters["stage2"] == Integrator(G2, pole_error=3e-5)
    assert parameters["in_band_noise_v"] == 1.2e-5


def test_a_level_table_is_accepted(tmp_path):
    path = write_parameters(tmp_path / "table.json", **{"stage1.levels": [0.0, 0.3],
                                                        "stage1.pole_errors": [2e-5, 6e-5]})
    assert sweep.read_parameters(path)["stage1"].epsilon(-0.15) == pytest.approx(4e-5)


def test_the_bench_own_figures_are_left_unread(tmp_path):
    path = write_parameters(tmp_path / "bench.json", "ff_hot", ota_gain_db=[52.1, 51.7],
                            node_a_f=4.1e-13)
    assert sweep.read_parameters(path)["corner"] == "ff_hot"


@pytest.mark.parametrize("changes", [
    {"stage1.pole_eror": 1e-5},
    {"stage2.g": "0.1667"},
    {"stage2.g": 0.0},
    {"stage1.settling": True},
    {"stage1.levels": [0.3, 0.0], "stage1.pole_errors": [2e-5, 6e-5]},
    {"stage1.levels": [0.0, 0.3], "stage1.pole_errors": [2e-5]},
    {"in_band_noise_v": -1e-6},
    {"in_band_noise_v": None},
    {"corner": ""},
    {"corner": 7},
    {"stage2": [0.1667]},
])
def test_garbled_parameters_fail(tmp_path, changes):
    path = write_parameters(tmp_path / "garbled.json", **changes)
    with pytest.raises(sweep.SweepError):
        sweep.read_parameters(path)


def test_missing_and_unreadable_files_fail(tmp_path):
    (tmp_path / "broken.json").write_text('{"corner": "tt", ')
    (tmp_path / "nan.json").write_text(EXAMPLE.read_text().replace("1.2e-05", "NaN"))
    values = json.loads(EXAMPLE.read_text())
    del values["stage2"]
    (tmp_path / "short.json").write_text(json.dumps(values))
    for name in ("absent.json", "broken.json", "nan.json", "short.json"):
        with pytest.raises(sweep.SweepError):
            sweep.read_parameters(tmp_path / name)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def test_noise_limited_sndr_is_signal_over_noise():
    noise = 1e-4
    parameters = {"corner": "tt", "stage1": IDEAL_STAGE1, "stage2": IDEAL_STAGE2,
                  "in_band_noise_v": noise}
    levels = (-40, -20)
    values = sweep.sweep(parameters, levels)
    for level, value in zip(levels, values):
        expected = 20 * np.log10(dbfs(level) / np.sqrt(2) / noise)
        assert value == pytest.approx(expected, abs=1.0)
    assert values[1] - values[0] == pytest.approx(20.0, abs=0.2)


def test_seed_is_the_model_bench_own():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model_sndr
    assert sweep.SEED == model_sndr.SEED
    assert sweep.SIZE == model_sndr.SAMPLES


def test_amplitudes_cover_the_rows():
    assert sweep.AMPLITUDES_DBFS[0] == -80 and sweep.AMPLITUDES_DBFS[-1] == 0
    assert {-6, -2, -5, -75} <= set(sweep.AMPLITUDES_DBFS)
    assert len(sweep.AMPLITUDES_DBFS) == 19
    assert list(sweep.AMPLITUDES_DBFS) == sorted(sweep.AMPLITUDES_DBFS)


@pytest.mark.parametrize("values, expected", [((80.0, 85.0), (85.0, -2.0)),
                                              ((85.0, 80.0), (85.0, -6.0)),
                                              ((85.0, 85.0), (85.0, -6.0))])
def test_peak_picks_the_highest_sndr(values, expected):
    assert sweep.peak((-6.0, -2.0), values) == expected


def test_value_at_needs_the_point():
    assert sweep.value_at((-6, -2), (81.0, 85.0), -2) == 85.0
    with pytest.raises(sweep.SweepError):
        sweep.value_at((-6, -2), (81.0, 85.0), -3)


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------

def test_csv_round_trip(tmp_path):
    results = {"tt": np.array([40.0, 82.5, -3.25]), "ff_hot": np.array([39.0, 81.0, -7.5])}
    sweep.write_csv(tmp_path / "sweep.csv", (-40, -6, 0), results)
    assert (tmp_path / "sweep.csv").read_text().startswith("# generated by model/sweep.py")
    amplitudes, read = sweep.read_csv(tmp_path / "sweep.csv")
    assert list(amplitudes) == [-40, -6, 0]
    assert list(read) == ["tt", "ff_hot"]
    assert np.array_equal(read["ff_hot"], results["ff_hot"])


@pytest.mark.parametrize("text", [
    "",
    "amplitude_dbfs,sndr_db_tt\n",
    "level,sndr_db_tt\n-6,80\n",
    "amplitude_dbfs,sndr_db_tt\n-6,80,1\n",
    "amplitude_dbfs,sndr_db_tt\n-6,abc\n",
    "amplitude_dbfs,sndr_db_tt\n-6,nan\n",
    "amplitude_dbfs,sndr_db_tt\n-2,80\n-6,82\n",
    "amplitude_dbfs,sndr_db_tt,sndr_db_tt\n-6,80,80\n",
])
def test_garbled_csv_fails(tmp_path, text):
    (tmp_path / "sweep.csv").write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(tmp_path / "sweep.csv")
    with pytest.raises(sweep.SweepError):
        sweep.read_csv(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_writes_csv_and_plot(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "AMPLITUDES_DBFS", (-40, -6, -2))
    monkeypatch.setattr(sweep, "SIZE", 2 ** 12)
    files = [str(write_parameters(tmp_path / f"{corner}.json", corner))
             for corner in ("tt", "ss_cold")]
    status = sweep.main([*files, "--csv", str(tmp_path / "s.csv"),
                         "--png", str(tmp_path / "s.png")])
    assert status == 0
    amplitudes, results = sweep.read_csv(tmp_path / "s.csv")
    assert list(amplitudes) == [-40, -6, -2] and list(results) == ["tt", "ss_cold"]
    with Image.open(tmp_path / "s.png") as png:
        assert png.size == (640, 400)
    assert (tmp_path / "s.png").stat().st_size < 60_000
    assert "tt:" in capsys.readouterr().out


def test_main_fails_on_a_missing_or_repeated_corner(tmp_path, capsys):
    first = str(write_parameters(tmp_path / "a.json", "tt"))
    again = str(write_parameters(tmp_path / "b.json", "tt"))
    out = ["--csv", str(tmp_path / "s.csv"), "--png", str(tmp_path / "s.png")]
    assert sweep.main([first, str(tmp_path / "absent.json"), *out]) == 1
    assert sweep.main([first, again, *out]) == 1
    assert "given twice" in capsys.readouterr().err
    assert not (tmp_path / "s.csv").exists()
