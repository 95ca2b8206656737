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
CYCLES = 96


def integrator_record(folder, eps, held=0.5):
    """Write pole.txt of an integrator leaking by eps, on the decks' schedule."""
    step = 0.05
    inputs = np.full(CYCLES, held)
    inputs[:15] = held + step
    inputs[40:70] = held - step
    levels = [0.0]
    for value in inputs[:-1]:
        levels.append((1 - eps) * levels[-1] + (value - held) / 3 + 2e-6)
    t = np.linspace(0.0, (CYCLES + 0.5) * PERIOD, CYCLES * 400 + 201)
    cycle = np.clip(np.floor(t / PERIOD - 0.5).astype(int), 0, CYCLES - 1)
    vod = np.array(levels)[cycle]
    phase_end = np.where((t % PERIOD) / PERIOD > 0.5, 1.2, 0.0)
    rows = np.column_stack([t, vod, np.full_like(t, 0.55), phase_end])
    header = "time vod vocm phase_end"
    np.savetxt(folder / "pole.txt", rows, header=header, comments="")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pole_post.py")],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("eps", [2e-5, 2e-4, -5e-5])
def test_pole_post_recovers_the_leak(tmp_path, eps):
    integrator_record(tmp_path, eps)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pole_error_signed") == pytest.approx(eps, rel=0.05)
    assert figure(result.stdout, "pole_error") == pytest.approx(abs(eps), rel=0.05)


def test_pole_post_fails_without_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pole.txt" in result.stderr


def test_pole_post_fails_on_a_short_record(tmp_path):
    integrator_record(tmp_path, 1e-4)
    text = (tmp_path / "pole.txt").read_text().splitlines()
    (tmp_path / "pole.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
