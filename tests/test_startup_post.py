# ----------------------------------------------------------------------------
# test_startup_post.py  Tests of the start-up time measurement
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("startup_post", BENCHES / "startup_post.py")
startup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_post)

RAMP = 10e-6
STOP = 30e-6
REFERENCE = 0.075
TAU = 1e-6


def record(core_after, inject_after=lambda t: 0.0 * t):
    """Supply ramp to 1.2 V in 10 us, zero current before the ramp ends."""
    time = np.linspace(0.0, STOP, 30001)
    supply = 1.2 * np.minimum(time / RAMP, 1.0)
    after = time - RAMP
    core = np.where(after > 0, core_after(np.maximum(after, 0)), 0.0)
    inject = np.where(after > 0, inject_after(np.maximum(after, 0)), 0.0)
    return time, supply, core, inject


def measure(time, supply, core, inject, inject_reference=0.0):
    return startup_post.start_time(time, supply, core, inject, REFERENCE, inject_reference)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exponential_rise_settles_at_tau_ln100():
    rise = lambda t: REFERENCE * (1 - np.exp(-t / TAU))
    seconds, settled = measure(*record(rise))
    assert settled
    assert seconds == pytest.approx(TAU * math.log(100), abs=2e-9)


def test_overshoot_settles_when_it_falls_back():
    overshoot = lambda t: REFERENCE * (1 + 0.05 * np.exp(-t / TAU))
    seconds, settled = measure(*record(overshoot))
    assert settled
    assert seconds == pytest.approx(TAU * math.log(5), abs=2e-9)


def test_settled_before_ramp_end_reads_zero():
    time, supply, _, inject = record(lambda t: REFERENCE + 0 * t)
    core = np.full_like(time, REFERENCE)
    seconds, settled = measure(time, supply, core, inject)
    assert settled
    assert seconds == 0.0


def test_late_excursion_counts_last_exit():
    def core_after(t):
        wave = REFERENCE * (1 - np.exp(-t / TAU))
        return np.where((t > 8e-6) & (t < 9e-6), 1.03 * REFERENCE, wave)
    seconds, settled = measure(*record(core_after))
    assert settled
    assert seconds == pytest.approx(9e-6, abs=2e-9)


# ----------------------------------------------------------------------------
# Injector that never lets go
# ----------------------------------------------------------------------------

def test_injector_stuck_at_two_percent_fails_with_record_length():
    steady = lambda t: REFERENCE + 0 * t
    stuck = lambda t: 0.02 * REFERENCE + 0 * t
    time, supply, core, inject = record(steady, stuck)
    seconds, settled = measure(time, supply, core, inject)
    assert not settled
    assert seconds == pytest.approx(STOP - RAMP, abs=2e-9)
    assert seconds * 1e6 > 10


def test_injector_on_at_reference_point_fails():
    steady = lambda t: REFERENCE + 0 * t
    seconds, settled = measure(*record(steady), inject_reference=0.02 * REFERENCE)
    assert not settled
    assert seconds == pytest.approx(STOP - RAMP, abs=2e-9)


def test_current_off_by_two_never_settles():
    half = lambda t: 0.5 * REFERENCE * (1 - np.exp(-t / TAU))
    seconds, settled = measure(*record(half))
    assert not settled


@pytest.mark.parametrize("core_tau, inject_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_later_condition_sets_the_time_in_both_orders(core_tau, inject_tau):
    rise = lambda t: REFERENCE * (1 - np.exp(-t / core_tau))
    release = lambda t: 0.5 * REFERENCE * np.exp(-t / inject_tau)
    seconds, settled = measure(*record(rise, release))
    expected = max(core_tau * math.log(100), inject_tau * math.log(50))
    assert settled
    assert seconds == pytest.approx(expected, rel=2e-3)


def test_negative_injector_current_is_counted():
    steady = lambda t: REFERENCE + 0 * t
    reverse = lambda t: -0.02 * REFERENCE + 0 * t
    _, settled = measure(*record(steady, reverse))
    assert not settled


# ----------------------------------------------------------------------------
# Missing and garbled data
# ----------------------------------------------------------------------------

def write_run(folder, op_text, tran_text):
    if op_text is not None:
        (folder / "startup_op.dat").write_text(op_text)
    if tran_text is not None:
        (folder / "startup_tran.dat").write_text(tran_text)


def tran_table():
    time, supply, core, inject = record(lambda t: REFERENCE * (1 - np.exp(-t / TAU)))
    rows = np.column_stack([time, supply, time, core, time, inject])
    return "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows[::100]) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "startup_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_good_run_prints_the_figure(tmp_path):
    write_run(tmp_path, f"0 {REFERENCE} 0 1e-9\n", tran_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "start_time_us = 4.6" in result.stdout


def test_missing_tran_file_fails(tmp_path):
    write_run(tmp_path, f"0 {REFERENCE} 0 1e-9\n", None)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_tran.dat: missing" in result.stderr
    assert "start_time_us" not in result.stdout


def test_garbled_op_file_fails(tmp_path):
    write_run(tmp_path, "0 Error: no such vector\n", tran_table())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_op.dat: not a numeric table" in result.stderr


def test_missing_column_pair_fails(tmp_path):
    path = tmp_path / "four.dat"
    path.write_text("0 1.2 0 0.07\n1e-9 1.2 1e-9 0.07\n")
    with pytest.raises(startup_post.BenchDataError, match="4 columns, expected 6"):
        startup_post.read_columns(str(path), 3)


def test_short_row_and_nan_fail(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2 0 3\n1e-9 1 1e-9 2\n")
    with pytest.raises(startup_post.BenchDataError):
        startup_post.read_columns(str(short), 3)
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1 0 nan 0 3\n")
    with pytest.raises(startup_post.BenchDataError, match="nan"):
        startup_post.read_columns(str(nan), 3)


def test_zero_reference_fails():
    time, supply, core, inject = record(lambda t: 0 * t)
    with pytest.raises(startup_post.BenchDataError, match="not positive"):
        startup_post.start_time(time, supply, core, inject, 0.0, 0.0)
