# ----------------------------------------------------------------------------
# test_startup_post.py  Tests of the start-up time measurement
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("startup_post", BENCHES / "startup_post.py")
startup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_post)

# The synthetic supply ramps slowly, so that its start, its 90% point and
# its end lie 1 us or more apart and a count from the wrong one shows.
RAMP = 10e-6
SUPPLY_90 = 9e-6
ONSET = 8e-6
STOP = 30e-6
REFERENCE = 0.075
TAU = 1e-6
PERIOD = 976.5625e-9


def record(core_after, inject_after=lambda t: 0.0 * t, onset=ONSET):
    """Supply ramp to 1.2 V in 10 us, zero current until the onset."""
    time = np.linspace(0.0, STOP, 30001)
    supply = 1.2 * np.minimum(time / RAMP, 1.0)
    after = time - onset
    core = np.where(after > 0, core_after(np.maximum(after, 0)), 0.0)
    inject = np.where(after > 0, inject_after(np.maximum(after, 0)), 0.0)
    return time, supply, core, inject


def clock(time):
    """Square clock at 1.2 V with 1 ns edges, high in the first half period."""
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / 1e-9, 0.0, 1.0)
    fall = np.clip((phase - PERIOD / 2) / 1e-9, 0.0, 1.0)
    return 1.2 * (rise - fall)


def measure(time, supply, core, inject, inject_reference=0.0, period=None):
    return startup_post.start_time(time, supply, core, inject, REFERENCE,
                                   inject_reference, period)


# ----------------------------------------------------------------------------
# Start point
# ----------------------------------------------------------------------------

def test_supply_point_is_interpolated_between_samples():
    time = np.arange(0.0, 14e-6, 0.7e-6)
    supply = 1.2 * np.minimum(time / RAMP, 1.0)
    assert startup_post.supply_point(time, supply) == pytest.approx(SUPPLY_90, abs=1e-15)


def test_supply_point_follows_the_final_value():
    time = np.linspace(0.0, 20e-6, 2001)
    supply = 1.0 * np.minimum(time / RAMP, 1.0)
    assert startup_post.supply_point(time, supply) == pytest.approx(SUPPLY_90, abs=1e-15)


def test_dead_supply_fails():
    time, supply, core, inject = record(lambda t: REFERENCE + 0 * t)
    with pytest.raises(startup_post.BenchDataError, match="never rises"):
        measure(time, 0 * supply, core, inject)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exponential_rise_counts_from_the_90_percent_point():
    rise = lambda t: REFERENCE * (1 - np.exp(-t / TAU))
    seconds, settled = measure(*record(rise))
    assert settled
    assert seconds == pytest.approx(ONSET + TAU * math.log(100) - SUPPLY_90, abs=2e-9)


def test_overshoot_settles_when_it_falls_back():
    overshoot = lambda t: REFERENCE * (1 + 0.05 * np.exp(-t / TAU))
    seconds, settled = measure(*record(overshoot))
    assert settled
    assert seconds == pytest.approx(ONSET + TAU * math.log(5) - SUPPLY_90, abs=2e-9)


def test_settled_before_the_90_percent_point_reads_zero():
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
    assert seconds == pytest.approx(ONSET + 9e-6 - SUPPLY_90, abs=2e-9)


# ----------------------------------------------------------------------------
# Injector that never lets go
# ----------------------------------------------------------------------------

def test_injector_stuck_at_two_percent_fails_with_record_length():
    steady = lambda t: REFERENCE + 0 * t
    stuck = lambda t: 0.02 * REFERENCE + 0 * t
    seconds, settled = measure(*record(steady, stuck))
    assert not settled
    assert seconds == pytest.approx(STOP - SUPPLY_90, abs=2e-9)


def test_injector_on_at_reference_point_fails():
    steady = lambda t: REFERENCE + 0 * t
    seconds, settled = measure(*record(steady), inject_reference=0.02 * REFERENCE)
    assert not settled
    assert seconds == pytest.approx(STOP - SUPPLY_90, abs=2e-9)


def test_current_off_by_two_never_settles():
    half = lambda t: 0.5 * REFERENCE * (1 - np.exp(-t / TAU))
    seconds, settled = measure(*record(half))
    assert not settled
    assert seconds == pytest.approx(STOP - SUPPLY_90, abs=2e-9)


@pytest.mark.parametrize("core_tau, inject_tau", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_later_condition_sets_the_time_in_both_orders(core_tau, inject_tau):
    rise = lambda t: REFERENCE * (1 - np.exp(-t / core_tau))
    release = lambda t: 0.5 * REFERENCE * np.exp(-t / inject_tau)
    seconds, settled = measure(*record(rise, release))
    expected = ONSET + max(core_tau * math.log(100), inject_tau * math.log(50)) - SUPPLY_90
    assert settled
    assert seconds == pytest.approx(expected, rel=2e-3)


def test_negative_injector_current_is_counted():
    steady = lambda t: REFERENCE + 0 * t
    reverse = lambda t: -0.02 * REFERENCE + 0 * t
    _, settled = measure(*record(steady, reverse))
    assert not settled


# ----------------------------------------------------------------------------
# Clocked loads
# ----------------------------------------------------------------------------

KICK = 0.05
KICK_WIDTH = 50e-9


def kicked_rise(t):
    """Exponential rise with a 5% dip of 50 ns after every clock edge."""
    wave = REFERENCE * (1 - np.exp(-t / TAU))
    kicked = np.mod(t + ONSET, PERIOD) < KICK_WIDTH
    return wave - np.where(kicked, KICK * REFERENCE, 0.0)


def test_clock_period_from_rising_edges():
    time = np.linspace(0.0, STOP, 30001)
    assert startup_post.clock_period(time, clock(time)) == pytest.approx(PERIOD, rel=1e-5)


def test_held_clock_fails():
    time = np.linspace(0.0, STOP, 30001)
    with pytest.raises(startup_post.BenchDataError, match="does not toggle"):
        startup_post.clock_period(time, np.full_like(time, 1.2))


def test_cycle_mean_of_a_ramp_is_its_centre_value():
    time = np.linspace(0.0, 10e-6, 10001)
    centre, mean = startup_post.cycle_mean(time, 2.0 * time, PERIOD)
    assert centre[0] >= PERIOD / 2 and centre[-1] <= time[-1] - PERIOD / 2
    assert np.allclose(mean, 2.0 * centre, rtol=0, atol=1e-12)


def test_kicked_rise_settles_on_its_cycle_mean():
    # The centred one-period mean of exp(-t/tau) is exp(-t/tau) sinh(h)/h with
    # h = period/(2 tau), and the dips lower it by a constant share.
    seconds, settled = measure(*record(kicked_rise), period=PERIOD)
    h = PERIOD / (2 * TAU)
    dip = KICK * KICK_WIDTH / PERIOD
    expected = ONSET + TAU * math.log(math.sinh(h) / h / (0.01 - dip)) - SUPPLY_90
    assert settled
    assert seconds == pytest.approx(expected, abs=20e-9)


def test_kicks_count_as_unsettled_without_a_period():
    seconds, _ = measure(*record(kicked_rise))
    assert seconds > STOP - SUPPLY_90 - 2 * PERIOD


def test_record_shorter_than_a_period_fails():
    time = np.linspace(0.0, 0.5e-6, 501)
    with pytest.raises(startup_post.BenchDataError, match="shorter than one clock period"):
        startup_post.cycle_mean(time, time, PERIOD)


# ----------------------------------------------------------------------------
# Missing and garbled data
# ----------------------------------------------------------------------------

def write_run(folder, op_text, tran_text):
    if op_text is not None:
        (folder / "startup_op.dat").write_text(op_text)
    if tran_text is not None:
        (folder / "startup_tran.dat").write_text(tran_text)


def tran_table(with_clock=True):
    time, supply, core, inject = record(lambda t: REFERENCE * (1 - np.exp(-t / TAU)))
    columns = [time, supply, time, core, time, inject]
    if with_clock:
        columns += [time, clock(time)]
    rows = np.column_stack(columns)
    return "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows[::5]) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "startup_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_good_run_prints_the_figures(tmp_path):
    write_run(tmp_path, f"0 {REFERENCE} 0 1e-9\n", tran_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    h = PERIOD / (2 * TAU)
    expected = ONSET + TAU * math.log(100 * math.sinh(h) / h) - SUPPLY_90
    assert values["start_time_us"] == pytest.approx(expected * 1e6, abs=0.02)
    assert values["settled"] == 1
    assert set(values) == {"start_time_us", "settled", "op_inject_pct",
                           "end_inject_pct", "end_core_error_pct"}


def test_missing_tran_file_fails(tmp_path):
    write_run(tmp_path, f"0 {REFERENCE} 0 1e-9\n", None)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_tran.dat: missing" in result.stderr
    assert "start_time_us" not in result.stdout


def test_missing_clock_column_fails(tmp_path):
    write_run(tmp_path, f"0 {REFERENCE} 0 1e-9\n", tran_table(with_clock=False))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "6 columns, expected 8" in result.stderr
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
