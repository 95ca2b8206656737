# ----------------------------------------------------------------------------
# test_noise_post.py  Tests of the sampled-noise budget
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("noise_post", BENCHES / "noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

K_BOLTZMANN = 1.380649e-23
KELVIN      = 358.15
FREQ        = np.geomspace(1.0, 1e11, 221)


def rc_sampler(resistance, capacitance, gain=1.0, freq=FREQ):
    """Density across C of a resistor R charging it, times gain."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    white = math.sqrt(4 * K_BOLTZMANN * KELVIN * resistance)
    return freq, gain * white / np.sqrt(1 + (freq / corner) ** 2)


def white(level, freq=FREQ, corner=1e8):
    return freq, level / np.sqrt(1 + (freq / corner) ** 2)


QUIET = (FREQ[:120], np.full(120, 1e-15))


def ktc_uv(capacitance, osr=noise_post.OSR):
    return 1e6 * math.sqrt(K_BOLTZMANN * KELVIN / capacitance / osr)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_rc_sampler_integrates_to_ktc():
    freq, psd = rc_sampler(1e3, 3e-12)
    power = noise_post.integrated_power(freq, psd)
    assert power == pytest.approx(K_BOLTZMANN * KELVIN / 3e-12, rel=0.01)


def test_phase1_maps_one_to_one_and_phase2_through_g1():
    quiet = white(1e-15)
    budget = noise_post.noise_budget(rc_sampler(1e3, 3e-12), quiet, QUIET)
    assert budget["phase1_uv"] == pytest.approx(ktc_uv(3e-12), rel=0.01)

    budget = noise_post.noise_budget(quiet, rc_sampler(1e3, 3e-12, gain=1 / 3), QUIET)
    assert budget["phase2_uv"] == pytest.approx(ktc_uv(3e-12), rel=0.01)
    assert budget["in_band_noise_uv"] == pytest.approx(ktc_uv(3e-12), rel=0.01)


def test_equal_states_give_root_two_times_one():
    state = rc_sampler(2e3, 1e-12)
    one = noise_post.noise_budget(state, white(1e-15), QUIET)["in_band_noise_uv"]
    both = noise_post.noise_budget(state, rc_sampler(2e3, 1e-12, gain=1 / 3), QUIET)
    assert both["in_band_noise_uv"] == pytest.approx(math.sqrt(2) * one, rel=1e-3)


def test_unequal_states_sum_the_same_in_both_orders():
    small, large = rc_sampler(1e3, 3e-12), rc_sampler(1e4, 0.5e-12)
    first = noise_post.noise_budget(small, (large[0], large[1] / 3), QUIET)
    second = noise_post.noise_budget(large, (small[0], small[1] / 3), QUIET)
    assert first["in_band_noise_uv"] == pytest.approx(second["in_band_noise_uv"], rel=1e-9)
    assert first["phase1_uv"] == pytest.approx(second["phase2_uv"], rel=1e-9)
    expected = math.hypot(ktc_uv(3e-12), ktc_uv(0.5e-12))
    assert first["in_band_noise_uv"] == pytest.approx(expected, rel=0.01)


def test_cds_shapes_flicker_by_sample_spacing():
    level = 1e-12
    freq = FREQ
    psd = np.sqrt(level / freq)
    shaped, unshaped = noise_post.cds_flicker_power(freq, psd, spacing=488e-9)
    assert unshaped == pytest.approx(level * math.log(400), rel=0.01)
    # 4 sin^2(x) is 4 x^2 to 1e-4 here
    expected = level * 4 * (math.pi * 488e-9) ** 2 * (4000 ** 2 - 10 ** 2) / 2
    assert shaped == pytest.approx(expected, rel=0.01)


def test_flicker_enters_the_total():
    ota = (FREQ[:120], np.sqrt(1e-8 / FREQ[:120]))
    budget = noise_post.noise_budget(white(1e-15), rc_sampler(1e3, 3e-12, gain=1 / 3), ota)
    expected = 1e-8 * 4 * (math.pi * noise_post.PERIOD / 2) ** 2 * (4000 ** 2 - 10 ** 2) / 2
    assert budget["flicker_uv"] == pytest.approx(1e6 * math.sqrt(expected), rel=0.01)
    total = math.sqrt(budget["phase1_uv"] ** 2 + budget["phase2_uv"] ** 2
                      + budget["flicker_uv"] ** 2)
    assert budget["in_band_noise_uv"] == pytest.approx(total, rel=1e-6)


# ----------------------------------------------------------------------------
# Bad spectra
# ----------------------------------------------------------------------------

def test_unconverged_spectrum_fails():
    short = np.geomspace(1.0, 1e8, 141)
    with pytest.raises(ValueError, match="last decade"):
        noise_post.noise_budget(rc_sampler(1e3, 3e-12, freq=short), white(1e-15), QUIET)


def test_sweep_missing_the_band_fails():
    high = np.geomspace(1e3, 1e11, 161)
    with pytest.raises(ValueError, match="band"):
        noise_post.noise_budget(white(1e-15), white(1e-15), white(1e-15, freq=high))


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def write_spectrum(path, freq, psd):
    rows = "\n".join(f"{f:.8e} {p:.8e}" for f, p in zip(freq, psd))
    path.write_text(" frequency onoise_spectrum\n" + rows + "\n")


def write_run(folder, cm_errors=(0.4, -1.2)):
    write_spectrum(folder / "noise_p1.txt", *rc_sampler(1e3, 3e-12))
    write_spectrum(folder / "noise_p2.txt", *rc_sampler(1e3, 3e-12, gain=1 / 3))
    write_spectrum(folder / "noise_cs.txt", *rc_sampler(1e3, 3e-12))
    write_spectrum(folder / "noise_cc.txt", *white(1e-15))
    write_spectrum(folder / "noise_ota.txt", *QUIET)
    (folder / "op_check.txt").write_text(
        f"cm_error_p1_mv {cm_errors[0]}\ncm_error_p2_mv {cm_errors[1]}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "noise_post.py")],
                          capture_output=True, text=True, env=environment)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if "=" in line}


def test_bench_prints_the_total(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["in_band_noise_uv"] == pytest.approx(math.sqrt(2) * ktc_uv(3e-12), rel=0.01)
    assert printed["op_cm_error_p2_mv"] == pytest.approx(-1.2)


@pytest.mark.parametrize("cm_errors", [(6.0, 0.1), (0.1, -6.0)])
def test_common_mode_error_over_5_mv_fails(tmp_path, cm_errors):
    write_run(tmp_path, cm_errors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "common mode" in result.stderr


@pytest.mark.parametrize("name", ["noise_p1.txt", "noise_p2.txt", "noise_ota.txt",
                                  "op_check.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


def test_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_p2.txt").write_text(" frequency onoise_spectrum\n1.0 nan\n10.0 oops\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_p2.txt" in result.stderr
