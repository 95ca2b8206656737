# ----------------------------------------------------------------------------
# test_pole_post.py  pole error from a synthetic held-input record
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 976.5625e-9
STACK = ("m4", "m5", "m6", "m7", "m8", "m9", "m10", "m11")

# per-cycle input offsets of the decks' schedules, in volts of output step
SCHEDULES = {
    "pole1": {"cycles": 29, "steps": [(10, 12, 0.15), (18, 22, -0.15)]},
    "pole2": {"cycles": 29, "steps": [(11, 13, 0.085), (19, 23, -0.085)]},
}


def integrator_record(folder, eps, bench="pole1", predictor="right", margins=None,
                      noise=0.0):
    """Write pole.txt and stack.txt of an integrator leaking by eps.

    eps may be a pair, the leak above and below zero. In phase 1 of cycle k
    the output shows the prediction of cycle k, in phase 2 the result, so
    each phase's end samples one of them."""
    above, below = eps if isinstance(eps, tuple) else (eps, eps)
    rng = np.random.default_rng(5)
    schedule = SCHEDULES[bench]
    cycles = schedule["cycles"]
    steps = np.zeros(cycles)
    for start, stop, step in schedule["steps"]:
        steps[start:stop] = step
    results, predictions, level = [], [], 0.0
    for step in steps:
        leak = above if level > 0 else below
        new = (1 - leak) * level + step + 2e-6 + noise * rng.standard_normal()
        predictions.append({"right": new, "missing": level,
                            "inverted": level - (new - level)}[predictor])
        results.append(new)
        level = new

    t = np.linspace(0.0, (cycles + 0.25) * PERIOD, cycles * 400 + 101)
    cycle = np.minimum((t // PERIOD).astype(int), cycles - 1)
    second_half = (t % PERIOD) >= PERIOD / 2
    vod = np.where(second_half, np.array(results)[cycle], np.array(predictions)[cycle])
    phase2 = np.where(second_half, 1.2, 0.0)
    phase1 = 1.2 - phase2
    # the phase that ends a record's integration is p2 for pole1, p1 for pole2
    integrate, predict = (phase2, phase1) if bench == "pole1" else (phase1, phase2)
    if bench == "pole2":
        vod = np.where(second_half, np.array(predictions)[cycle], np.array(results)[cycle])
        t = t + PERIOD / 2
    rows = np.column_stack([t, vod, np.full_like(t, 0.55), integrate, predict])
    np.savetxt(folder / "pole.txt", rows, header="time vod vocm phase_end predict_end",
               comments="")

    # margins move only in the start-up, which is never sampled
    margins = margins or {device: 0.1 for device in STACK}
    start_up = np.where(t < t[0] + 50e-9, 0.01, 0.0)
    stack = np.column_stack([t] + [margins[device] + start_up for device in STACK]
                            + [integrate])
    np.savetxt(folder / "stack.txt", stack, header="time " + " ".join(STACK) + " phase_end",
               comments="")


def run_post(folder, bench="pole1"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pole_post.py"), bench],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("bench", ["pole1", "pole2"])
@pytest.mark.parametrize("eps", [2e-5, 2e-4, -5e-5])
def test_pole_post_recovers_the_leak(tmp_path, eps, bench):
    integrator_record(tmp_path, eps, bench)
    result = run_post(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pole_error_signed") == pytest.approx(eps, rel=0.05)
    assert figure(result.stdout, "pole_error") == pytest.approx(abs(eps), rel=0.05)


@pytest.mark.parametrize("bench, level", [("pole1", 0.30), ("pole2", 0.17)])
def test_holds_at_the_swing_ends(tmp_path, bench, level):
    integrator_record(tmp_path, 0.0, bench)
    result = run_post(tmp_path, bench)
    assert figure(result.stdout, "hold_level_high_v") == pytest.approx(level, abs=2e-3)
    assert figure(result.stdout, "hold_level_low_v") == pytest.approx(-level, abs=2e-3)


def test_right_predictor_passes(tmp_path):
    integrator_record(tmp_path, 1e-5)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "predictor_error_pct") < 0.1


@pytest.mark.parametrize("predictor, error_pct", [("missing", 100.0), ("inverted", 200.0)])
def test_broken_predictor_fails(tmp_path, predictor, error_pct):
    integrator_record(tmp_path, 1e-5, predictor=predictor)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figure(result.stdout, "predictor_error_pct") == pytest.approx(error_pct, rel=0.01)


@pytest.mark.parametrize("low", ["m5", "m10"])
def test_stack_margin_reports_the_lowest_device(tmp_path, low):
    margins = {device: 0.120 for device in STACK}
    margins["m5"], margins["m10"] = 0.080, 0.090
    margins[low] = 0.030
    integrator_record(tmp_path, 1e-5, margins=margins)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "stack_margin_min_mv") == pytest.approx(30.0, abs=0.1)
    assert figure(result.stdout, f"stack_margin_{low}_high_mv") == pytest.approx(30.0, abs=0.1)
    assert figure(result.stdout, "stack_margin_m6_low_mv") == pytest.approx(120.0, abs=0.1)


def test_pole_post_needs_a_schedule(tmp_path):
    integrator_record(tmp_path, 1e-5)
    result = run_post(tmp_path, bench="pole9")
    assert result.returncode != 0


def test_pole_post_fails_without_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pole.txt" in result.stderr


def test_pole_post_fails_without_stack(tmp_path):
    integrator_record(tmp_path, 1e-5)
    (tmp_path / "stack.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stack.txt" in result.stderr


def test_pole_post_fails_on_a_short_record(tmp_path):
    integrator_record(tmp_path, 1e-4)
    text = (tmp_path / "pole.txt").read_text().splitlines()
    (tmp_path / "pole.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_pole_post_fails_on_unsaved_device_vectors(tmp_path):
    integrator_record(tmp_path, 1e-5)
    rows = np.loadtxt(tmp_path / "stack.txt", skiprows=1)
    rows[:, 1:-1] = rows[0, 1:-1]
    header = (tmp_path / "stack.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "stack.txt", rows, header=header, comments="")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "constant" in result.stderr
