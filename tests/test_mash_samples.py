# ----------------------------------------------------------------------------
# test_mash_samples.py  per-cycle sampling of modulator transients
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mash_samples import cycle_samples, y1_dac_mismatches

VDD = 1.2
PERIOD = 1e-6
CYCLES = 6


def square(t, start, stop):
    phase = (t % PERIOD) / PERIOD
    return np.where((phase > start) & (phase < stop), VDD, 0.0)


def record(v1_values, y1_bits, y2_bits, cycles=CYCLES):
    """Phase 1 in the first half, phase 2 in the second, like nyala_clkgen.

    v1 settles to v1_values[n] during phase 2 of cycle n. y1[n] appears
    3 ns after that phase 2 ends, y2[n] 3 ns after the next phase 1 ends.
    """
    t = np.linspace(0.0, cycles * PERIOD + 0.2 * PERIOD, 200001 * max(1, cycles // CYCLES))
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
        # clk falls before phase 1 ends, as in nyala_clkgen, and so before y2 moves
        "clk": square(t, -1.0, 0.49),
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


# ----------------------------------------------------------------------------
# y1 held for int1's DAC
# ----------------------------------------------------------------------------

def flip_y1_in_phase2(data, y1_bits, cycles):
    """y1[n] turns over late in the phase 2 that follows its phase 1."""
    t = data["scale"]
    q1 = data["q1"].copy()
    for n in cycles:
        window = (t > (n + 1.8) * PERIOD) & (t < (n + 1.995) * PERIOD + 3e-9)
        q1[window] = 0.0 if y1_bits[n] > 0 else VDD
    data["q1"] = q1
    return data


def test_y1_dac_samples_equal_y1_when_the_latch_holds():
    y1 = np.array([1, -1, 1, 1, -1, -1])
    samples = cycle_samples(record(np.zeros(CYCLES), y1, np.ones(CYCLES)), VDD)
    assert list(samples["y1_dac"]) == list(samples["y1"])
    assert y1_dac_mismatches(samples["y1"], samples["y1_dac"]) == 0


def test_y1_dac_mismatches_count_late_flips_both_ways():
    y1 = np.array([1, -1, 1, 1, -1, -1])
    # cycle 0 falls from +1, cycle 1 rises from -1, cycle 3 falls from +1
    data = flip_y1_in_phase2(record(np.zeros(CYCLES), y1, np.ones(CYCLES)), y1, [0, 1, 3])
    samples = cycle_samples(data, VDD)
    assert list(samples["y1"]) == list(y1[:len(samples["y1"])])
    assert list(samples["y1_dac"][:4]) == [-1, 1, 1, -1]
    assert y1_dac_mismatches(samples["y1"], samples["y1_dac"]) == 3
    # the count does not depend on which vector comes first
    assert y1_dac_mismatches(samples["y1_dac"], samples["y1"]) == 3


def test_y1_dac_mismatches_known_answer():
    y1 = np.array([1, 1, -1, -1, 1, -1, 1])
    late = np.array([1, -1, -1, 1, 1, 1, 1])
    assert y1_dac_mismatches(y1, late) == 3
    assert y1_dac_mismatches(late, y1) == 3
    assert y1_dac_mismatches(y1, y1) == 0
    with pytest.raises(ValueError):
        y1_dac_mismatches(y1, late[:-1])
    with pytest.raises(ValueError):
        y1_dac_mismatches(y1, np.where(late > 0, 1, 0))


# ----------------------------------------------------------------------------
# mash_dc reports the mismatches and fails on them
# ----------------------------------------------------------------------------

def dc_run(monkeypatch, capsys, flips, folder):
    import mash_chunks
    import mash_dc

    cycles = 32
    rng = np.random.default_rng(1)
    y1 = np.where(rng.random(cycles) > 0.3, 1, -1)
    y2 = np.where(rng.random(cycles) > 0.5, 1, -1)
    v1 = 0.1 * rng.standard_normal(cycles)
    data = record(v1, y1, y2, cycles)
    data["isup"] = np.full_like(data["scale"], 1e-4)
    data = flip_y1_in_phase2(data, y1, flips)

    def simulate(title, total_periods, input_lines, *args, **kwargs):
        assert total_periods == mash_dc.WARMUP + 6 + mash_dc.TAIL
        return data, 2

    monkeypatch.setattr(mash_chunks, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = mash_dc.main(["--cycles", "6"])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return status, figures, out.err


def test_mash_dc_prints_its_figures(monkeypatch, capsys, tmp_path):
    status, figures, _ = dc_run(monkeypatch, capsys, [], tmp_path)
    assert status == 0
    assert set(figures) == {"e1_leak", "combiner_differences", "stage1_mean_v",
                            "stage1_mean_error_pct", "v1_peak_v", "v2_peak_v",
                            "y1_dac_mismatches", "chunk_reruns"}
    assert figures["combiner_differences"] == "0"
    assert figures["y1_dac_mismatches"] == "0"
    assert figures["chunk_reruns"] == "2"
    mean = float(figures["stage1_mean_v"])
    assert float(figures["stage1_mean_error_pct"]) == pytest.approx(
        100 * (mean - 0.2113) / 0.2113, abs=0.05)


def test_mash_dc_fails_after_printing_when_a_dac_used_another_bit(monkeypatch, capsys,
                                                                 tmp_path):
    # cycles 21 and 23 lie in the record (20 warm-up cycles), cycle 3 does not
    status, figures, err = dc_run(monkeypatch, capsys, [3, 21, 23], tmp_path)
    assert status != 0
    assert figures["y1_dac_mismatches"] == "2"
    assert "e1_leak" in figures
    assert "DAC" in err
