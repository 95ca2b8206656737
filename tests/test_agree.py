# ----------------------------------------------------------------------------
# test_agree.py  first integrator agreement: samples, replay and fit
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import agree  # noqa: E402
import mash_chunks as chunks  # noqa: E402
from model.mash import G1, IDEAL_STAGE1, Integrator, simulate, stage1_replay  # noqa: E402

TPER = 976.5625e-9
VDD = 1.2


def loop_record(stage1, cycles=200):
    """u, y1 and v1 of stage 1 in its own loop, -6 dBFS tone."""
    u = 0.25 * np.sin(2 * np.pi * np.arange(cycles) / 1024 + 0.3)
    result = simulate(u, stage1=stage1, v1_start=0.02)
    return u, result["y1"], result["v1"]


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def test_a_model_record_replayed_against_itself_gives_zero():
    stage1 = Integrator(G1, pole_error=3e-4, gain_error=-2e-3, settling=1e-3)
    u, y1, v1 = loop_record(stage1)
    assert agree.agreement(u, y1, v1, stage1)["error"] == pytest.approx(0.0, abs=1e-10)


def test_a_known_gain_error_gives_its_rms():
    # y1 held at +1 and u = 0.53 V step 30 mV a cycle; 10% gain error adds
    # 1 mV a cycle, so the differences are 0, 1, 2 and 3 mV
    u = np.full(4, 0.53)
    y1 = np.ones(4, dtype=int)
    v1 = 0.01 + G1 * 1.1 * 0.03 * np.arange(4)
    expected = 100 * np.sqrt(np.mean(np.array([0.0, 1e-3, 2e-3, 3e-3]) ** 2)) / 0.5
    assert agree.agreement(u, y1, v1, IDEAL_STAGE1)["error"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.37417, rel=1e-4)


def test_a_gain_error_on_a_loop_record():
    stage1 = Integrator(G1, gain_error=0.01)
    u, y1, v1 = loop_record(stage1)
    total = np.concatenate(([0.0], np.cumsum(u - 0.5 * y1)[:-1]))
    expected = 100 * np.sqrt(np.mean((G1 * 0.01 * total) ** 2)) / 0.5
    assert agree.agreement(u, y1, v1, IDEAL_STAGE1)["error"] == pytest.approx(expected, rel=1e-9)


def test_a_one_cycle_shift_is_caught():
    u, y1, v1 = loop_record(IDEAL_STAGE1)
    result = agree.agreement(u, y1, v1, IDEAL_STAGE1)
    assert result["error"] < 1e-9
    assert result["shifted"] > 10
    # V1 paired with the bits of either neighbouring cycle
    assert agree.agreement(u[:-1], y1[:-1], v1[1:], IDEAL_STAGE1)["error"] > 10
    assert agree.agreement(u[1:], y1[1:], v1[:-1], IDEAL_STAGE1)["error"] > 10


@pytest.mark.parametrize("damage", ["nan", "length", "bit", "short", "matrix"])
def test_a_garbled_record_fails(damage):
    u, y1, v1 = loop_record(IDEAL_STAGE1, 20)
    u, y1, v1 = u.copy(), y1.copy(), v1.copy()
    if damage == "nan":
        v1[5] = np.nan
    elif damage == "length":
        v1 = v1[:-1]
    elif damage == "bit":
        y1[3] = 0
    elif damage == "short":
        u, y1, v1 = u[:3], y1[:3], v1[:3]
    elif damage == "matrix":
        v1 = np.vstack([v1, v1])
    with pytest.raises(ValueError):
        agree.agreement(u, y1, v1, IDEAL_STAGE1)
    with pytest.raises(ValueError):
        agree.fit_stage1(u, y1, v1, G1)


def test_error_needs_equal_finite_vectors():
    with pytest.raises(ValueError):
        agree.error_pct_fs([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        agree.error_pct_fs([0.1, np.inf], [0.1, 0.2])
    assert agree.error_pct_fs([0.1, 0.2], [0.1, 0.1]) == pytest.approx(100 * 0.1 / np.sqrt(2) / 0.5)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_pole_gain_and_offset():
    u = 0.25 * np.sin(2 * np.pi * np.arange(256) / 1024 + 0.2)
    y1 = loop_record(IDEAL_STAGE1, 256)[1]
    offset = 50e-6
    v1 = np.empty(256)
    v1[0] = 0.05
    for n in range(255):
        step = u[n] + offset - 0.5 * y1[n]
        v1[n + 1] = v1[n] - 4e-4 * v1[n] + G1 * (1 - 3e-3) * step
    fit = agree.fit_stage1(u, y1, v1, G1)
    assert fit["pole_error"] == pytest.approx(4e-4, rel=1e-6)
    assert fit["gain_error"] == pytest.approx(-3e-3, rel=1e-6)
    assert fit["offset"] == pytest.approx(offset, rel=1e-6)


def test_the_fitted_figure_replays_pole_gain_and_offset():
    u = 0.25 * np.sin(2 * np.pi * np.arange(128) / 1024 + 0.2)
    y1 = loop_record(IDEAL_STAGE1, 128)[1]
    truth = Integrator(G1, pole_error=2e-4, gain_error=1e-3)
    v1 = stage1_replay(u + 40e-6, y1, 0.03, truth)
    values = agree.figures({"u": u, "y1": y1, "y1_dac": y1, "v1": v1}, IDEAL_STAGE1)
    assert float(values["int1_error_fitted_pct_fs"]) == 0.0
    assert float(values["int1_error_pct_fs"]) > 0.01
    assert float(values["fitted_offset_uv"]) == pytest.approx(40.0, abs=0.01)
    assert float(values["fitted_pole_error"]) == pytest.approx(2e-4, rel=1e-3)


def test_fit_refuses_a_record_without_spread():
    with pytest.raises(ValueError):
        agree.fit_stage1(np.zeros(8), np.ones(8), np.zeros(8), G1)


# ----------------------------------------------------------------------------
# Cycle samples
# ----------------------------------------------------------------------------

def square(t, start, stop):
    phase = (t % TPER) / TPER
    return np.where((phase > start) & (phase < stop), VDD, 0.0)


def waveforms(v1_values, y1_bits, cycles, skip=None):
    """Phase 1 in the first half, phase 2 in the second, like nyala_clkgen.

    v1 settles to v1_values[k] in the phase 2 of period k, y1[k] appears
    3 ns after that phase 2 ends, and vid is a ramp of 1 mV a period.
    """
    t = np.linspace(0.0, (cycles + 0.2) * TPER, 40001 * cycles)
    ph1 = square(t, 0.005, 0.495)
    ph2 = square(t, 0.505, 0.995)
    period = np.floor(t / TPER).astype(int)
    if skip is not None:
        ph2[period == skip] = 0.0
    in_phase2 = (t % TPER) / TPER > 0.6
    vod1 = np.where(in_phase2, np.take(v1_values, period, mode="clip"), -0.4)
    y1_index = np.floor((t - 0.995 * TPER - 3e-9) / TPER).astype(int)
    q1 = np.take(y1_bits, y1_index, mode="clip")
    return {"scale": t, "vod1": vod1, "ph1": ph1, "ph2": ph2,
            "q1": np.where(q1 > 0, VDD, 0.0), "vid": 1e-3 * t / TPER}


V1_VALUES = np.array([0.10, -0.20, 0.30, -0.05, 0.15, -0.25, 0.12, -0.08])
Y1_BITS = np.array([1, -1, 1, -1, -1, 1, 1, -1])


def test_samples_pair_v1_with_its_decision_and_the_next_input():
    samples = agree.stage1_samples(waveforms(V1_VALUES, Y1_BITS, 8), VDD, TPER)
    count = len(samples["v1"])
    assert count == 7
    assert list(samples["cycle"]) == list(range(count))
    assert np.allclose(samples["v1"], V1_VALUES[:count], atol=1e-9)
    assert list(samples["y1"]) == list(Y1_BITS[:count])
    assert list(samples["y1_dac"]) == list(Y1_BITS[:count])
    # Cs lets go at the end of the phase 1 after V1's phase 2
    assert np.allclose(samples["u"], 1e-3 * (np.arange(count) + 1.495), atol=2e-6)


def test_window_takes_cycles_by_number():
    samples = agree.stage1_samples(waveforms(V1_VALUES, Y1_BITS, 8), VDD, TPER)
    window = agree.record_window(samples, 2, 4)
    assert list(window["cycle"]) == [2, 3, 4, 5]
    assert np.allclose(window["v1"], V1_VALUES[2:6], atol=1e-9)
    assert len(agree.record_window(samples, 2, 5)["v1"]) == 5
    with pytest.raises(ValueError):
        agree.record_window(samples, 2, 6)


def test_a_missing_phase_2_fails():
    with pytest.raises(ValueError):
        agree.stage1_samples(waveforms(V1_VALUES, Y1_BITS, 8, skip=3), VDD, TPER)


def test_a_missing_column_fails():
    data = waveforms(V1_VALUES, Y1_BITS, 8)
    del data["vid"]
    with pytest.raises(ValueError):
        agree.stage1_samples(data, VDD, TPER)


def test_a_bit_between_the_rails_fails():
    data = waveforms(V1_VALUES, Y1_BITS, 8)
    data["q1"] = np.where(data["q1"] > 0, 0.55 * VDD, 0.0)
    with pytest.raises(ValueError):
        agree.stage1_samples(data, VDD, TPER)


def test_a_bit_that_changes_before_the_dac_phase_fails():
    samples = agree.stage1_samples(waveforms(V1_VALUES, Y1_BITS, 8), VDD, TPER)
    window = agree.record_window(samples, 0, 6)
    window["v1"] = loop_record(IDEAL_STAGE1, 6)[2]
    window["y1_dac"] = window["y1"].copy()
    window["y1_dac"][2] *= -1
    with pytest.raises(ValueError):
        agree.figures(window, IDEAL_STAGE1)


def test_the_ideal_option_renames_the_figure():
    u, y1, v1 = loop_record(IDEAL_STAGE1, 32)
    window = {"u": u, "y1": y1, "y1_dac": y1, "v1": v1}
    assert "int1_error_pct_fs" in agree.figures(window, IDEAL_STAGE1)
    ideal = agree.figures(window, IDEAL_STAGE1, ideal=True)
    assert "int1_error_pct_fs" not in ideal and "int1_error_ideal_pct_fs" in ideal


# ----------------------------------------------------------------------------
# Tone across chunks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0.0, 16.25, 48.25, 1040.25])
def test_chunk_tone_continues_the_tone(start):
    line = agree.tone_source(start)
    match = re.fullmatch(r"vid vid 0 sin\(0 (\S+) \{1/\((\d+)\*tper\)\} 0 0 (\S+)\)", line)
    assert match, line
    amplitude, freq, phase = (float(match.group(1)), 1 / (int(match.group(2)) * TPER),
                              float(match.group(3)))
    local = np.linspace(0.0, 20 * TPER, 2001)
    chunk = chunks.sine_value(local, 0.0, amplitude, freq, 0.0, phase)
    assert np.allclose(chunk, agree.tone_value(start * TPER + local, TPER), atol=1e-9)
    assert not np.allclose(chunks.sine_value(local, 0.0, amplitude, freq, 0.0, phase + 180),
                           agree.tone_value(start * TPER + local, TPER), atol=1e-3)
