# ----------------------------------------------------------------------------
# test_plots.py  datasheet plots on synthetic run folders
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from model.mash import G1, G2, VREF, Integrator, combine, sndr, simulate  # noqa: E402
from model.measure import sndr_db  # noqa: E402
from test_pole_post import integrator_record  # noqa: E402

PERIOD = 976.5625e-9
VDD = 1.2
EDGE = 1e-12
CORNERS = {"tt": {"vdd": 1.2, "temp": 27}, "ss_cold": {"vdd": 1.08, "temp": 0},
           "ff_hot": {"vdd": 1.32, "temp": 85}}


def modulator_record(v1, v2, y1, y2, vdd=VDD):
    """A transient of mash_sine's columns that carries the given cycles.

    v1[n] is held through the end of phase 2 of cycle n, y1[n] appears
    3 ns after it and y2[n] 3 ns after the next phase 1 ends, as
    nyala_clkgen and the latches time them.
    """
    cycles = len(v1) + 2
    delay = 3e-9 / PERIOD
    marks = (0.0, 0.005, 0.1, 0.495, 0.495 + delay, 0.5, 0.505, 0.6, 0.995, 0.995 + delay)
    starts = np.arange(cycles)[:, None] + np.array(marks)[None, :]
    t = np.concatenate(([0.0], (starts.ravel()[:, None] * PERIOD
                                + np.array([-EDGE, EDGE])[None, :]).ravel()))
    t = np.unique(t[t >= 0])
    phase = (t / PERIOD) % 1.0

    def held(values, offset):
        index = np.floor(t / PERIOD - offset).astype(int)
        return np.take(np.asarray(values, dtype=float), np.clip(index, 0, len(values) - 1))

    return {
        "scale": t,
        "clk":   np.where(phase < 0.5, vdd, 0.0),
        "ph1":   np.where((phase > 0.005) & (phase < 0.495), vdd, 0.0),
        "ph2":   np.where((phase > 0.505) & (phase < 0.995), vdd, 0.0),
        "vod1":  held(v1, 0.6),
        "vod2":  held(v2, 1.1),
        "q1":    vdd * (held(y1, 0.995 + delay) > 0),
        "q2":    vdd * (held(y2, 1.495 + delay) > 0),
        "isup":  np.full(t.size, 1e-4),
    }


@pytest.fixture(scope="module")
def simulated():
    cycles = plots.WARMUP + plots.RECORD + 1
    u = plots.AMPLITUDE * np.sin(2 * np.pi * np.arange(cycles) / plots.RECORD)
    return simulate(u)


def image(path):
    with Image.open(path) as png:
        return png.size, dict(png.info)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peak, expected", [(0.5, 0.0), (0.25, -6.02), (0.05, -20.0)])
def test_spectrum_reads_a_tone_in_dbfs(peak, expected):
    size = 1024
    freq, level = plots.spectrum_dbfs(peak * np.sin(2 * np.pi * 3 * np.arange(size) / size))
    assert level[3] == pytest.approx(expected, abs=0.01)
    assert freq[3] == pytest.approx(3000.0)
    assert level[3] - level[2] == pytest.approx(6.02, abs=0.01)
    assert level[10] < -200


@pytest.mark.parametrize("samples", [np.zeros(4), np.full(64, np.nan), np.zeros((8, 8))])
def test_spectrum_rejects_garbled_records(samples):
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs(samples)


def test_transistor_output_follows_the_recorded_bits(simulated):
    record = modulator_record(simulated["v1"], simulated["v2"], simulated["y1"],
                              simulated["y2"])
    output = plots.transistor_output(record, VDD)
    expected = VREF * combine(simulated["y1"], simulated["y2"])
    assert np.array_equal(output, expected[plots.WARMUP:plots.WARMUP + plots.RECORD])
    assert sndr_db(output, plots.TONE_BIN, plots.BAND_BINS) > 40


def test_transistor_output_catches_a_late_second_bit(simulated):
    late = np.roll(simulated["y2"], 1)
    record = modulator_record(simulated["v1"], simulated["v2"], simulated["y1"], late)
    output = plots.transistor_output(record, VDD)
    expected = VREF * combine(simulated["y1"], simulated["y2"])
    assert not np.array_equal(output, expected[plots.WARMUP:plots.WARMUP + plots.RECORD])


def test_transistor_output_needs_a_whole_record(simulated):
    short = {name: simulated[name][:600] for name in ("v1", "v2", "y1", "y2")}
    record = modulator_record(short["v1"], short["v2"], short["y1"], short["y2"])
    with pytest.raises(plots.PlotError):
        plots.transistor_output(record, VDD)


def test_transistor_output_rejects_a_bit_between_the_rails(simulated):
    record = modulator_record(simulated["v1"], simulated["v2"], simulated["y1"],
                              simulated["y2"])
    record["q1"] = np.full_like(record["q1"], 0.5 * VDD)
    with pytest.raises(plots.PlotError):
        plots.transistor_output(record, VDD)


def test_load_record_needs_every_column(tmp_path, simulated):
    record = modulator_record(simulated["v1"][:40], simulated["v2"][:40],
                              simulated["y1"][:40], simulated["y2"][:40])
    np.savez_compressed(tmp_path / "whole.npz", **record)
    assert set(plots.load_record(tmp_path / "whole.npz")) >= set(plots.RECORD_KEYS)

    del record["q2"]
    np.savez_compressed(tmp_path / "partial.npz", **record)
    (tmp_path / "garbled.npz").write_bytes(b"not a record")
    for name in ("partial.npz", "garbled.npz", "absent.npz"):
        with pytest.raises(plots.PlotError):
            plots.load_record(tmp_path / name)


def test_model_output_is_what_the_sndr_row_measures():
    parameters = {"stage1": Integrator(G1, pole_error=3e-5, gain_error=-1e-3),
                  "stage2": Integrator(G2, pole_error=3e-5), "in_band_noise_v": 1.2e-5}
    output, cycles = plots.model_output(parameters, size=2 ** 14, seed=3)
    expected = sndr(plots.AMPLITUDE, parameters["stage1"], parameters["stage2"], 1.2e-5,
                    size=2 ** 14, seed=3)
    assert sndr_db(output, cycles, 2 ** 14 // 256) == pytest.approx(expected, abs=1e-9)
    assert cycles == 16


def test_spectrum_plot_is_small(tmp_path, simulated):
    transistors = VREF * combine(simulated["y1"], simulated["y2"])[:plots.RECORD]
    model = VREF * simulate(plots.AMPLITUDE * np.sin(
        2 * np.pi * 64 * np.arange(2 ** 16 + 1) / 2 ** 16))["y"]
    path = tmp_path / "spectrum.png"
    plots.plot_spectrum(path, transistors, model, "tt", "schematic")
    size, info = image(path)
    assert size == (640, 400)
    assert path.stat().st_size < 80_000
    assert info.get("Software") == "doc/plots.py"


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def test_corners_come_from_the_limits():
    known = plots.corners()
    assert set(known) == set(CORNERS)
    assert known["ss_cold"]["vdd"] == pytest.approx(1.08)


def test_corners_reject_a_garbled_limits_file(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(plots.PlotError):
        plots.corners(tmp_path / "limits.toml")
    with pytest.raises(plots.PlotError):
        plots.corners(tmp_path / "absent.toml")


def test_run_folder_finds_a_corner_by_its_point(tmp_path):
    for folder in ("noise/tt_temp_85", "noise/ss_cold_temp_85", "pole1/tt",
                   "pole1/tt_sample_3", "pole2/tt_sample_1", "pole2/tt_sample_2"):
        (tmp_path / "spec" / folder).mkdir(parents=True)
    spec = tmp_path / "spec"
    assert plots.run_folder(tmp_path, "noise", "tt", CORNERS) == spec / "noise" / "tt_temp_85"
    assert (plots.run_folder(tmp_path, "noise", "ss_cold", CORNERS)
            == spec / "noise" / "ss_cold_temp_85")
    assert plots.run_folder(tmp_path, "pole1", "tt", CORNERS) == spec / "pole1" / "tt"
    for bench, corner in (("noise", "ff_hot"), ("pole2", "tt"), ("settle", "tt"),
                          ("noise", "nokit")):
        with pytest.raises(plots.PlotError):
            plots.run_folder(tmp_path, bench, corner, CORNERS)


def test_run_folder_refuses_two_points_of_one_corner(tmp_path):
    for folder in ("noise/tt_temp_0", "noise/tt_temp_85"):
        (tmp_path / "spec" / folder).mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "noise", "tt", CORNERS)


def test_run_file_names_the_missing_file(tmp_path):
    (tmp_path / "spec" / "pole1" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="pole.txt"):
        plots.run_file(tmp_path, "pole1", "tt", "pole.txt", CORNERS)


@pytest.mark.parametrize("text, expected", [
    ("bgp4 g4 0 v = v(xint1.xota.cmfb)", "schematic"),
    ("bgp4 g4 0 v = v(xint1.xota_cmfb)", "extracted"),
])
def test_core_netlist_reads_the_deck(tmp_path, text, expected):
    (tmp_path / "run.sp").write_text(f"* pole1\n{text}\n")
    assert plots.core_netlist(tmp_path) == expected


def test_core_netlist_fails_without_the_core(tmp_path):
    (tmp_path / "run.sp").write_text("* pole1\nr1 a b 1k\n")
    with pytest.raises(plots.PlotError):
        plots.core_netlist(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.core_netlist(tmp_path / "absent")


def test_temperature_from_the_point_or_the_corner():
    assert plots.temperature_of(Path("tt_temp_85"), CORNERS["tt"]) == 85
    assert plots.temperature_of(Path("ss_cold"), CORNERS["ss_cold"]) == 0


# ----------------------------------------------------------------------------
# Pole fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("eps", [2e-5, 4e-5, -5e-5])
def test_pole_fit_recovers_the_leak(tmp_path, eps):
    integrator_record(tmp_path, eps)
    fit = plots.pole_fit(tmp_path / "pole.txt", "pole1")
    assert fit["eps"] == pytest.approx(eps, rel=0.05)
    assert fit["offset"] == pytest.approx(2e-6, rel=0.05)
    for hold in fit["holds"]:
        assert hold["eps"] == pytest.approx(eps, rel=0.05)
        assert np.max(np.abs(hold["fitted"] - hold["v"])) < 1e-8
        assert np.max(np.abs(hold["residual"])) < 1e-8
    schedule = plots.SCHEDULES["pole1"]
    assert [hold["cycles"][0] for hold in fit["holds"]] == \
        [schedule["high"][0], schedule["low"][0]]
    assert fit["holds"][0]["v"].mean() == pytest.approx(0.30, abs=2e-3)
    assert fit["holds"][1]["v"].mean() == pytest.approx(-0.30, abs=2e-3)


@pytest.mark.parametrize("leaks", [(3.9e-4, 0.0), (0.0, 3.9e-4)])
def test_pole_fit_shows_a_leak_at_one_end(tmp_path, leaks):
    integrator_record(tmp_path, leaks)
    fit = plots.pole_fit(tmp_path / "pole.txt", "pole1")
    assert [hold["eps"] for hold in fit["holds"]] == pytest.approx(list(leaks), abs=2e-6)
    assert fit["eps"] == pytest.approx(3.9e-4, rel=0.02)


def test_pole_fit_rejects_short_and_missing_records(tmp_path):
    integrator_record(tmp_path, 2e-5)
    lines = (tmp_path / "pole.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    for name in ("short.txt", "absent.txt"):
        with pytest.raises(plots.PlotError):
            plots.pole_fit(tmp_path / name, "pole1")
    with pytest.raises(plots.PlotError):
        plots.pole_fit(tmp_path / "pole.txt", "pole3")


def test_pole_fit_plot_is_small(tmp_path):
    integrator_record(tmp_path, 2e-5)
    path = tmp_path / "pole_fit.png"
    plots.plot_pole_fit(path, plots.pole_fit(tmp_path / "pole.txt"), "tt", "extracted")
    size, info = image(path)
    assert size == (640, 400)
    assert path.stat().st_size < 80_000
    assert info.get("Software") == "doc/plots.py"


# ----------------------------------------------------------------------------
# Noise density
# ----------------------------------------------------------------------------

def write_spectrum(path, density, corner_hz):
    freq = np.logspace(0, 11, 221)
    psd = density / np.sqrt(1 + (freq / corner_hz) ** 2)
    rows = np.column_stack([freq, psd])
    np.savetxt(path, rows, header="frequency onoise_spectrum", comments="")


def test_noise_densities_refer_both_phases_to_the_input(tmp_path):
    write_spectrum(tmp_path / "noise_p1.txt", 20e-9, 1e6)
    write_spectrum(tmp_path / "noise_p2.txt", 10e-9, 4e6)
    states = plots.noise_densities(tmp_path)
    # one-pole density d/sqrt(1 + (f/fc)^2) integrates to d^2 fc pi/2
    first = np.sqrt(20e-9 ** 2 * 1e6 * np.pi / 2 / 128)
    second = np.sqrt((10e-9 / G1) ** 2 * 4e6 * np.pi / 2 / 128)
    assert states["phase 1"]["in_band_v"] == pytest.approx(first, rel=0.01)
    assert states["phase 2"]["in_band_v"] == pytest.approx(second, rel=0.01)
    assert states["phase 2"]["psd"][0] == pytest.approx(30e-9, rel=1e-3)

    path = tmp_path / "noise_density.png"
    plots.plot_noise(path, states, "tt", 85)
    size, info = image(path)
    assert size == (640, 400)
    assert path.stat().st_size < 80_000


def test_noise_densities_need_both_phases(tmp_path):
    write_spectrum(tmp_path / "noise_p1.txt", 20e-9, 1e6)
    with pytest.raises(plots.PlotError, match="noise_p2.txt"):
        plots.noise_densities(tmp_path)
    (tmp_path / "noise_p2.txt").write_text("frequency onoise_spectrum\n1 abc\n")
    with pytest.raises(plots.PlotError):
        plots.noise_densities(tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "run folder not found" in capsys.readouterr().err


def test_main_fails_on_each_missing_bench(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "doc"),
                       "--sweep", str(tmp_path / "absent.csv")]) == 1
    errors = capsys.readouterr().err
    for name in plots.PLOTS:
        assert f"{name}.png not written" in errors
    assert not list((tmp_path / "doc").glob("*.png"))


def test_main_writes_the_pole_fit(tmp_path):
    folder = tmp_path / "run" / "spec" / "pole1" / "tt"
    folder.mkdir(parents=True)
    integrator_record(folder, 3e-5)
    (folder / "run.sp").write_text("bgp4 g4 0 v = v(xint1.xota_cmfb)\n")
    assert plots.main([str(tmp_path / "run"), "--only", "pole_fit",
                       "--out", str(tmp_path / "doc")]) == 0
    assert (tmp_path / "doc" / "pole_fit.png").is_file()
