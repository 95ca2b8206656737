#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py  Start-up time of nyala_bias from the ramp
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

TOLERANCE = 0.01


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
# Start-up time
# ----------------------------------------------------------------------------

def ramp_end(time, supply):
    """First time at which the supply is within 0.01% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise BenchDataError("supply never rises")
    return time[np.argmax(supply >= 0.9999 * final)]


def start_time(time, supply, core, inject, core_reference, inject_reference):
    """Time from the ramp end until the core current is within 1% of the
    reference and the injectors carry under 1% of the core current, for good.

    core and inject are drops across equal resistors, so their ratio is a
    current ratio. Returns (seconds, settled); a record that never settles
    gives its whole length after the ramp."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchDataError("time is not increasing")
    if core_reference <= 0:
        raise BenchDataError(f"reference core drop {core_reference:g} V is not positive")

    start = ramp_end(time, supply)
    length = time[-1] - start
    if abs(inject_reference) >= TOLERANCE * core_reference:
        return length, False

    # excess over the tolerance, positive while either condition fails
    core_error = np.abs(core - core_reference) / core_reference
    inject_share = np.abs(inject) / np.maximum(np.abs(core), 1e-30)
    excess = np.maximum(core_error, inject_share) - TOLERANCE

    after = time >= start
    failing = np.flatnonzero(after & (excess > 0))
    if failing.size == 0:
        return 0.0, True
    last = failing[-1]
    if last == len(time) - 1:
        return length, False

    # interpolate the last crossing into tolerance
    t0, t1 = time[last], time[last + 1]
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
        time, (supply, core, inject) = read_columns(os.path.join(folder, "startup_tran.dat"), 3)
        seconds, settled = start_time(time, supply, core, inject, core_op[0], inject_op[0])
    except BenchDataError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"start_time_us = {seconds * 1e6:.4f}")
    print(f"settled = {int(settled)}")
    print(f"op_inject_pct = {100 * abs(inject_op[0]) / core_op[0]:.4g}")
    print(f"end_inject_pct = {100 * abs(inject[-1]) / abs(core[-1]):.4g}")
    print(f"end_core_error_pct = {100 * (core[-1] - core_op[0]) / core_op[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
