# ----------------------------------------------------------------------------
# test_mash_dc.py  combiner codes of a record lined up with its cycles
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mash_dc  # noqa: E402
from mash_samples import cycle_samples  # noqa: E402
from model import mash  # noqa: E402

PERIOD = 976.5625e-9
VDD = 1.2


def record(y1, y2, step=1e-9):
    """Clock, phases and latch outputs of a modulator run with these bits.

    Phase 1 is clk high less 5 ns gaps. Bit y1[c] appears 3 ns after the
    phase 2 of cycle c ends (a clk rise), y2[c] 3 ns after the next clk fall.
    """
    cycles = len(y1)
    t = np.arange(0.0, (cycles + 2) * PERIOD, step)
    position = t % PERIOD
    clk = np.where(position < PERIOD / 2, VDD, 0.0)
    ph1 = np.where((position > 5e-9) & (position < PERIOD / 2 - 5e-9), VDD, 0.0)
    ph2 = np.where((position > PERIOD / 2 + 5e-9) & (position < PERIOD - 5e-9), VDD, 0.0)
    q1 = np.zeros_like(t)
    q2 = np.zeros_like(t)
    for c in range(cycles):
        rise = (c + 1) * PERIOD
        q1[t >= rise + 3e-9] = VDD * (y1[c] > 0)
        q2[t >= rise + PERIOD / 2 + 3e-9] = VDD * (y2[c] > 0)
    zero = np.zeros_like(t)
    return {"scale": t, "clk": clk, "ph1": ph1, "ph2": ph2, "q1": q1, "q2": q2,
            "vod1": zero, "vod2": zero}


def test_codes_line_up_with_combine(tmp_path):
    run = mash.simulate(0.2113 * np.ones(40))
    data = record(run["y1"], run["y2"])
    samples = cycle_samples(data, VDD)
    count = len(run["y1"])
    assert np.array_equal(samples["y1"][:count], run["y1"])
    codes = mash_dc.combiner_codes(data, samples, VDD, tmp_path)
    expected = mash.combine(samples["y1"][:count], samples["y2"][:count])
    known = codes[:count - 1] != 0
    assert known.sum() >= count - 5
    assert np.array_equal(codes[:count - 1][known], expected[known])


def test_a_wrong_latency_is_seen(tmp_path, monkeypatch):
    run = mash.simulate(0.2113 * np.ones(40))
    data = record(run["y1"], run["y2"])
    samples = cycle_samples(data, VDD)
    monkeypatch.setattr(mash_dc, "COMBINER_LATENCY", mash_dc.COMBINER_LATENCY - 1)
    codes = mash_dc.combiner_codes(data, samples, VDD, tmp_path)
    expected = mash.combine(samples["y1"], samples["y2"])
    known = codes[:len(expected)] != 0
    assert np.any(codes[:len(expected)][known] != expected[known])


def test_a_record_without_clock_fails(tmp_path):
    run = mash.simulate(0.2113 * np.ones(20))
    data = record(run["y1"], run["y2"])
    samples = cycle_samples(data, VDD)
    data["clk"] = np.zeros_like(data["clk"])
    with pytest.raises(ValueError):
        mash_dc.combiner_codes(data, samples, VDD, tmp_path)


def test_clock_falls_after_the_last_cycle_are_not_given_to_it(tmp_path):
    # the record runs two periods past its last whole cycle, so two more clk
    # falls follow the last cycle's end; only the first of them belongs to it
    run = mash.simulate(0.2113 * np.ones(40))
    data = record(run["y1"], run["y2"])
    # end the record between a clk fall and the next phase 2 end
    keep = data["scale"] < 41.8 * PERIOD
    data = {name: values[keep] for name, values in data.items()}
    samples = cycle_samples(data, VDD)
    codes = mash_dc.combiner_codes(data, samples, VDD, tmp_path)
    expected = mash.combine(samples["y1"], samples["y2"])
    count = min(len(codes), len(expected))
    known = codes[:count] != 0
    assert np.array_equal(codes[:count][known], expected[:count][known])
