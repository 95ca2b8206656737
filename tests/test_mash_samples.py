# ----------------------------------------------------------------------------
# test_mash_samples.py  per-cycle sampling of modulator transients
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mash_samples import cycle_samples

VDD = 1.2
PERIOD = 1e-6
CYCLES = 6


def square(t, start, stop):
    phase = (t % PERIOD) / PERIOD
    return np.where((phase > start) & (phase < stop), VDD, 0.0)


def record(v1_values, y1_bits, y2_bits):
    """Phase 1 in the first half, phase 2 in the second, like nyala_clkgen.

    v1 settles to v1_values[n] during phase 2 of cycle n. y1[n] appears
    3 ns after that phase 2 ends, y2[n] 3 ns after the next phase 1 ends.
    """
    t = np.linspace(0.0, CYCLES * PERIOD + 0.2 * PERIOD, 200001)
    ph1 = square(t, 0.005, 0.495)
    ph2 = square(t, 0.505, 0.995)
    cycle = np.floor(t / PERIOD).astype(int)
    in_phase2 = (t % PERIOD) / PERIOD > 0.6
    vod1 = np.where(in_phase2, np.take(v1_values, cycle, mode="clip"), -0.5)
    y1_index = np.floor((t - 0.995 * PERIOD - 3e-9) / PERIOD).astype(int)
    q1 = np.take(y1_bits, y1_index, mode="clip")
    y2_index = np.floor((t - 0.495 * PERIOD - 3e-9) / PERIOD).astype(int) - 1
    q2 = np.take(y2_bits, y2_index, mode="clip")
    return {
        "scale": t,
        "vod1": vod1,
        "vod2": np.zeros_like(t),
        "ph1": ph1,
        "ph2": ph2,
        "q1": np.where(q1 > 0, VDD, 0.0),
        "q2": np.where(q2 > 0, VDD, 0.0),
    }


def test_samples_pair_each_v1_with_its_own_decisions():
    v1 = np.array([0.10, -0.20, 0.30, -0.05, 0.15, -0.25])
    y1 = np.array([1, -1, 1, -1, 1, -1])
    y2 = np.array([-1, -1, 1, 1, -1, 1])
    samples = cycle_samples(record(v1, y1, y2), VDD)
    count = len(samples["v1"])
    assert count >= 4
    assert np.allclose(samples["v1"], v1[:count], atol=1e-6)
    assert list(samples["y1"]) == list(y1[:count])
    assert list(samples["y2"]) == list(y2[:count])


def test_samples_catch_a_swapped_bit_order():
    v1 = np.array([0.10, -0.20, 0.30, -0.05, 0.15, -0.25])
    y1 = np.array([1, -1, 1, -1, 1, -1])
    y2 = np.array([1, -1, -1, 1, 1, -1])
    samples = cycle_samples(record(v1, y1, y2), VDD)
    count = len(samples["y2"])
    assert list(samples["y2"]) != list(y2[1:count + 1])
    assert list(samples["y2"]) == list(y2[:count])


def test_samples_reject_a_bit_between_the_rails():
    data = record(np.zeros(CYCLES), np.ones(CYCLES), np.ones(CYCLES))
    data["q1"] = np.full_like(data["q1"], 0.5 * VDD)
    with pytest.raises(ValueError):
        cycle_samples(data, VDD)


def test_samples_reject_a_flat_phase():
    data = record(np.zeros(CYCLES), np.ones(CYCLES), np.ones(CYCLES))
    data["ph2"] = np.zeros_like(data["ph2"])
    with pytest.raises(ValueError):
        cycle_samples(data, VDD)
