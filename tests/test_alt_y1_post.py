# ----------------------------------------------------------------------------
# test_alt_y1_post.py  y1 pairing fits on synthetic int2 records
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "alt_y1_post.py"
spec = importlib.util.spec_from_file_location("alt_y1_post", SCRIPT)
alt_y1_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(alt_y1_post)

PERIOD  = 976.5625e-9
VDD     = 1.2
VREF    = 0.5
PATTERN = (1, 1, -1, 1, -1)
LEVELS  = (-0.15, -0.08, -0.15, -0.12)


# ----------------------------------------------------------------------------
# Synthetic int2
# ----------------------------------------------------------------------------

def int2_record(folder, y1_gain=1 / 6, v1_gain=-0.5, cycles=41, previous_bit=False,
                pattern=PATTERN, noise=50e-6):
    """Write alt_y1.txt on the deck's schedule.

    Phase 1 of cycle m sees the y1 bit set in the middle of phase 2 of cycle
    m - 1 and integrates the V1 set in the middle of phase 1 of cycle m - 1.
    With previous_bit the integrator takes the bit of phase 1 m - 1 instead.
    """
    rng = np.random.default_rng(7)
    bits = np.array([pattern[m % len(pattern)] for m in range(cycles)], dtype=float)
    levels = np.array([LEVELS[m % len(LEVELS)] for m in range(cycles)])
    used = np.concatenate(([bits[0]], bits[:-1])) if previous_bit else bits
    steps = y1_gain * VREF * used + v1_gain * levels - VREF / 6 + 1e-3
    vod = np.cumsum(steps) + noise * rng.standard_normal(cycles)

    t = np.linspace(0.0, cycles * PERIOD, cycles * 400 + 1)
    position = t / PERIOD
    cycle = np.floor(position).astype(int)
    fraction = position - cycle
    phase1 = np.where((fraction > 0.003) & (fraction < 0.5), VDD, 0.0)

    # vod moves in the first third of phase 1
    settled = np.clip(np.where(fraction >= 0.3, cycle, cycle - 1), -1, cycles - 1)
    vod_wave = np.where(settled >= 0, vod[np.maximum(settled, 0)], 0.0)

    # V1 set a quarter period in, y1 three quarters in, both for the next cycle
    v1_index = np.clip(np.where(fraction >= 0.25, cycle + 1, cycle), 0, cycles - 1)
    y1_index = np.clip(np.where(fraction >= 0.75, cycle + 1, cycle), 0, cycles - 1)
    v1_wave = levels[v1_index]
    y1_wave = np.where(bits[y1_index] > 0, VDD, 0.0)

    rows = np.column_stack([t, vod_wave, phase1, v1_wave, y1_wave])
    np.savetxt(folder / "alt_y1.txt", rows, header="time vod phase1 v1 y1", comments="")


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("y1_gain, v1_gain", [
    (1 / 6, -0.5),
    (-1 / 6, -0.5),
    (1 / 3, -0.5),
    (1 / 6, 0.5),
    (1 / 6, -1.0),
])
def test_gains_are_recovered(tmp_path, y1_gain, v1_gain):
    int2_record(tmp_path, y1_gain, v1_gain)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["alt_y1_gain"] == pytest.approx(y1_gain, rel=0.01)
    assert values["v1_gain"] == pytest.approx(v1_gain, rel=0.01)
    assert values["alt_y1_constant_mv"] == pytest.approx(1e3 * (1e-3 - VREF / 6), rel=0.01)
    assert values["alt_y1_fit_cycles"] == 32


def test_designed_pairing_fits_better(tmp_path):
    int2_record(tmp_path)
    values = figures(run_post(tmp_path).stdout)
    assert values["alt_y1_step_rms_mv"] < 0.2
    assert values["alt_y1_shifted_rms_mv"] > 30
    assert values["alt_y1_rms_ratio"] > 100


def test_previous_bit_fits_the_shifted_pairing(tmp_path):
    int2_record(tmp_path, previous_bit=True)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["alt_y1_shifted_rms_mv"] < 0.2
    assert values["alt_y1_step_rms_mv"] > 30
    assert values["alt_y1_rms_ratio"] < 0.01
    assert values["alt_y1_shifted_gain"] == pytest.approx(1 / 6, rel=0.01)


def test_pairings_swap_with_the_bit_order():
    rng = np.random.default_rng(3)
    bits = np.array([PATTERN[m % 5] for m in range(40)], dtype=float)
    levels = np.array([LEVELS[m % 4] for m in range(40)])
    present = bits / 12 - levels / 2
    previous = np.concatenate(([0.0], bits[:-1])) / 12 - levels / 2
    noise = 1e-5 * rng.standard_normal(40)
    for steps, better in ((present, "designed"), (previous, "shifted")):
        designed, shifted, _ = alt_y1_post.compare_pairings(np.cumsum(steps) + noise,
                                                            bits, levels)
        rms = {"designed": designed["rms"], "shifted": shifted["rms"]}
        worse = "shifted" if better == "designed" else "designed"
        assert rms[better] < 1e-4 < rms[worse]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "alt_y1.txt" in result.stderr


def test_garbled_record_fails(tmp_path):
    int2_record(tmp_path)
    path = tmp_path / "alt_y1.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_missing_column_fails(tmp_path):
    int2_record(tmp_path)
    path = tmp_path / "alt_y1.txt"
    path.write_text(path.read_text().replace("time vod phase1 v1 y1", "time vod phase1 v1 y2"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "y1" in result.stderr


def test_short_record_fails(tmp_path):
    int2_record(tmp_path, cycles=25)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "need 40" in result.stderr


def test_plain_alternation_fails(tmp_path):
    int2_record(tmp_path, pattern=(1, -1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot tell the pairings apart" in result.stderr


def test_held_y1_fails(tmp_path):
    int2_record(tmp_path, pattern=(1,))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never switches" in result.stderr


def test_rank_deficient_fit_fails():
    with pytest.raises(ValueError, match="rank deficient"):
        alt_y1_post.pairing_fit(np.ones(10), np.ones(10), np.linspace(0, 1, 10))
