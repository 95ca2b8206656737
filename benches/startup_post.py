#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py  Start-up time of nyala_bias from the ramp
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

TOLERANCE = 0.01
SUPPLY_POINT = 0.9


class BenchDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, pairs):
    """Read a wrdata file of `pairs` (x, y) column pairs and return x and the ys."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path}: missing, the simulation wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchDataError(f"{path}: not a numeric table ({error})") from None
    if data.shape[0] == 0:
        raise BenchDataError(f"{path}: empty")
    if data.shape[1] != 2 * pairs:
        raise BenchDataError(f"{path}: {data.shape[1]} columns, expected {2 * pairs}")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: holds nan or inf")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(pairs)]


# ----------------------------------------------------------------------------
# Supply and clock
# ----------------------------------------------------------------------------

def supply_point(time, supply):
    """First time at which the supply reaches 90% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise BenchDataError("supply never rises")
    level = SUPPLY_POINT * final
    index = int(np.argmax(supply >= level))
    if index == 0:
        return float(time[0])
    s0, s1 = supply[index - 1], supply[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (level - s0) / (s1 - s0))


def clock_period(time, clock):
    """Mean spacing of the clock's rising edges through half its peak."""
    level = 0.5 * np.max(clock)
    above = clock >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if level <= 0 or rising.size < 3:
        raise BenchDataError("clock does not toggle, fewer than three rising edges")
    t0, t1 = time[rising], time[rising + 1]
    c0, c1 = clock[rising], clock[rising + 1]
    edges = t0 + (t1 - t0) * (level - c0) / (c1 - c0)
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def cycle_mean(time, values, period):
    """Mean over one clock period centred on each sample that has a whole
    period of record around it. Returns those times and the means."""
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    half = 0.5 * period
    inside = (time - half >= time[0]) & (time + half <= time[-1])
    if not np.any(inside):
        raise BenchDataError("record is shorter than one clock period")
    centre = time[inside]
    upper = np.interp(centre + half, time, integral)
    lower = np.interp(centre - half, time, integral)
    return centre, (upper - lower) / period


def judged_signals(time, core, inject, period):
    """Core and injector drops as judged, each averaged over a clock period
    when there is a clock."""
    if period is None:
        return time, core, inject
    if period <= 0:
        raise BenchDataError(f"clock period {period:g} s is not positive")
    centre, core_mean = cycle_mean(time, core, period)
    _, inject_mean = cycle_mean(time, inject, period)
    return centre, core_mean, inject_mean


# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------

def start_time(time, supply, core, inject, core_reference, inject_reference, period=None):
    """Time from the supply reaching 90% of its final value until the core
    current is within 1% of the reference and the injectors carry under 1%
    of the core current, for good.

    core and inject are drops across equal resistors, so their ratio is a
    current ratio. With a clock period both are judged as one-period means,
    so that the kicks of the switched loads in each cycle do not count as
    unsettled. Returns (seconds, settled). A record that never settles gives
    its whole length after the 90% point."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchDataError("time is not increasing")
    if core_reference <= 0:
        raise BenchDataError(f"reference core drop {core_reference:g} V is not positive")

    start = supply_point(time, supply)
    length = time[-1] - start
    if abs(inject_reference) >= TOLERANCE * core_reference:
        return length, False

    judged_time, core, inject = judged_signals(time, core, inject, period)
    after = judged_time >= start
    if not np.any(after):
        return length, False

    # excess over the tolerance, positive while either condition fails
    core_error = np.abs(core - core_reference) / core_reference
    inject_share = np.abs(inject) / np.maximum(np.abs(core), 1e-30)
    excess = np.maximum(core_error, inject_share) - TOLERANCE

    failing = np.flatnonzero(after & (excess > 0))
    if failing.size == 0:
        return 0.0, True
    last = failing[-1]
    if last == len(judged_time) - 1:
        return length, False

    # interpolate the last crossing into tolerance
    t0, t1 = judged_time[last], judged_time[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return max(crossing - start, 0.0), True


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        _, (core_op, inject_op) = read_columns(os.path.join(folder, "startup_op.dat"), 2)
        time, (supply, core, inject, clock) = read_columns(
            os.path.join(folder, "startup_tran.dat"), 4)
        period = clock_period(time, clock)
        seconds, settled = start_time(time, supply, core, inject,
                                      core_op[0], inject_op[0], period)
        _, core_mean, inject_mean = judged_signals(time, core, inject, period)
    except BenchDataError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    core_end = max(abs(core_mean[-1]), 1e-30)
    print(f"start_time_us = {seconds * 1e6:.4f}")
    print(f"settled = {int(settled)}")
    print(f"op_inject_pct = {100 * abs(inject_op[0]) / core_op[0]:.4g}")
    print(f"end_inject_pct = {100 * abs(inject_mean[-1]) / core_end:.4g}")
    print(f"end_core_error_pct = {100 * (core_mean[-1] - core_op[0]) / core_op[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
