# ----------------------------------------------------------------------------
# test_combiner_replay.py  combiner RTL on synthetic latch waveforms
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import combiner_replay  # noqa: E402
from combiner_replay import ReplayError, event_lines, replay  # noqa: E402
from model.mash import combine, combiner, simulate  # noqa: E402

VDD = 1.2
PERIOD = 976.5625e-9
EDGE = 1e-9
CYCLES = 24
LATCH_DELAY = 5e-9


def bits(cycles=CYCLES):
    record = simulate(0.3 * np.sin(2 * np.pi * np.arange(cycles) / 11))
    return record["y1"], record["y2"]


def waveforms(y1, y2, y2_delay=0.5 * PERIOD + LATCH_DELAY):
    """clk rises at n T and falls at (n + 1/2) T with 1 ns edges.

    y1[n] appears 5 ns after the rising edge of cycle n and y2[n], by
    default, 5 ns after its falling edge, as the latches drive them.
    """
    cycles = len(y1)
    t = np.arange(0.0, cycles * PERIOD, 0.25e-9)
    phase = t % PERIOD
    clk = VDD * np.clip(np.minimum(phase, 0.5 * PERIOD + EDGE - phase) / EDGE, 0.0, 1.0)

    def held(values, start):
        index = np.floor((t - start) / PERIOD).astype(int)
        level = np.where(np.take(values, np.clip(index, 0, cycles - 1)) > 0, VDD, 0.0)
        return np.where(index >= 0, level, 0.0)

    return t, clk, held(y1, LATCH_DELAY), held(y2, y2_delay)


def test_known_bits_give_known_codes(tmp_path):
    y1, y2 = bits()
    codes, times = replay(*waveforms(y1, y2), VDD, tmp_path)
    # The first code pairs y1[0] with the y2 level before cycle 0. The
    # falling edge that ends phase 1 of cycle n + 3 outputs combine()[n].
    expected = combine(y1, y2)
    assert codes.size == CYCLES - 2
    assert np.array_equal(codes[1:], expected[:codes.size - 1])
    falls = (np.arange(codes.size) + 2.5) * PERIOD + 0.5 * EDGE
    assert np.max(np.abs(times - falls)) < 1.5e-12


def test_y2_ahead_of_the_edge_gives_other_codes(tmp_path):
    y1, y2 = bits()
    codes, _ = replay(*waveforms(y1, y2, y2_delay=0.5 * PERIOD - LATCH_DELAY), VDD, tmp_path)
    # y2[n] now reaches the edge of cycle n, so the pair is (y1[n], y2[n])
    assert np.array_equal(codes, combiner(y1, y2)[:codes.size])
    assert not np.array_equal(codes[1:], combine(y1, y2)[:codes.size - 1])


def test_events_keep_their_picosecond():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    clk = np.array([0.0, 1.2, 1.2, 0.0])
    y1 = np.array([0.0, 0.0, 0.4, 1.0])
    lines, release = event_lines(t + 5e-6, clk, y1, np.zeros(4), VDD)
    events = [line for line in lines if not line.startswith("#")]
    # clk rises at 0.5 ns and falls at 2.5 ns, y1 rises at 2 1/3 ns
    assert release == 1250
    assert events == ["0 3 0", "0 0 0", "0 1 0", "0 2 0",
                      "500 0 1", "1250 3 1", "2333 1 1", "2500 0 0"]


def test_bit_on_a_clock_edge_fails():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    clk = np.array([0.0, 1.2, 1.2, 0.0])
    y2 = np.array([0.0, 0.0, 0.3, 0.9])
    with pytest.raises(ValueError):
        event_lines(t, clk, np.zeros(4), y2, VDD)


@pytest.mark.parametrize("fault", ["nan", "length", "no_fall", "vdd"])
def test_garbled_input_fails(tmp_path, fault):
    t, clk, q1, q2 = waveforms(*bits(6))
    vdd = VDD
    if fault == "nan":
        q1[100] = np.nan
    elif fault == "length":
        q2 = q2[:-1]
    elif fault == "no_fall":
        clk = np.full_like(clk, VDD)
    else:
        vdd = 0.0
    with pytest.raises(ValueError):
        replay(t, clk, q1, q2, vdd, tmp_path)


def test_too_short_a_record_gives_no_code(tmp_path):
    with pytest.raises(ReplayError):
        y1, y2 = bits(6)
        replay(*waveforms(y1[:2], y2[:2]), VDD, tmp_path)


def test_unknown_codes_fail(tmp_path, monkeypatch):
    rtl = tmp_path / "unknown.sv"
    rtl.write_text("module nyala_combiner (input logic clk, rst_n, y1, y2,\n"
                   "    output logic [2:0] y, output logic valid);\n"
                   "    assign y = 3'bx01;\n    assign valid = 1'b1;\nendmodule\n")
    monkeypatch.setattr(combiner_replay, "RTL", rtl)
    with pytest.raises(ReplayError):
        replay(*waveforms(*bits(6)), VDD, tmp_path)


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    rtl = tmp_path / "broken.sv"
    rtl.write_text("module nyala_combiner (\nendmodule\n")
    monkeypatch.setattr(combiner_replay, "RTL", rtl)
    with pytest.raises(ReplayError):
        replay(*waveforms(*bits(6)), VDD, tmp_path)
