# ----------------------------------------------------------------------------
# test_settle_post.py  settle and settle2 records with known answers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
import settle_post  # noqa: E402

TPER = 976.5625e-9


def write_record(path, levels, long_level=None, long_phases=11, names=("vod", "vocm")):
    """A wrdata table of phase-2 pulses, the output stepping to each level as
    its phase starts. With long_level the last phase lasts long_phases
    normal phases and ends at long_level."""
    last = len(levels) - 1
    length = (long_phases if long_level is not None else 1) * TPER / 2
    start_last = (last + 0.5) * TPER
    t = np.arange(0, start_last + length + 0.05 * TPER, 0.5e-9)
    cycle = np.floor(t / TPER - 0.5).astype(int)
    in_phase = (t / TPER - 0.5) % 1.0 < 0.5
    p2 = np.where((cycle < last) & in_phase & (cycle >= 0), 1.2, 0.0)
    p2 = np.where((t >= start_last) & (t < start_last + length), 1.2, p2)
    vod = np.r_[0.0, levels][np.clip(cycle, -1, last) + 1]
    if long_level is not None:
        vod = np.where(t > start_last + TPER, long_level, vod)
    columns = {"vod": vod, "vocm": np.full_like(t, 0.55)}
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names, "phase_end"]) + "\n")
        for row in zip(t, *(columns[name] for name in names), p2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def settle_levels(gain=1 / 3, step_end=-0.33):
    levels = [0.0, 0.0]
    for change in (-0.125, 0.125):
        for _ in range(3):
            levels.append(levels[-1] + gain * change)
    levels.append(step_end)
    return levels


def test_settle_figures(tmp_path):
    levels = settle_levels(gain=0.3342)
    path = write_record(tmp_path / "settle.txt", levels, long_level=-0.33 - 3.3e-5)
    values = settle_post.figures(settle_post.settle_record(path))
    assert values["gain_v_per_v"] == pytest.approx(0.3342, rel=1e-6)
    assert values["step_v"] == pytest.approx(-0.33 - levels[7], rel=1e-6)
    assert values["settling_error_pct"] == pytest.approx(0.01, rel=1e-3)
    assert values["output_cm_v"] == pytest.approx(0.55)


def test_settle_gain_sign_and_size(tmp_path):
    path = write_record(tmp_path / "settle.txt", settle_levels(gain=-1 / 3), -0.33)
    with pytest.raises(ValueError, match="not near 1/3"):
        settle_post.figures(settle_post.settle_record(path))
    path = write_record(tmp_path / "settle.txt", settle_levels(gain=2 / 3), -0.33)
    with pytest.raises(ValueError, match="not near 1/3"):
        settle_post.figures(settle_post.settle_record(path))


def test_settle_without_the_long_phase_fails(tmp_path):
    path = write_record(tmp_path / "settle.txt", settle_levels(), -0.33, long_phases=1)
    with pytest.raises(ValueError, match="step cycle ends"):
        settle_post.settle_record(path)
    short = write_record(tmp_path / "short.txt", settle_levels()[:5], -0.33)
    with pytest.raises(ValueError, match="integration phases"):
        settle_post.settle_record(short)


def settle2_levels(v1_gain, y2_gain, rest=1e-6):
    """int2's output at the end of cycles 0..7 of settle2's segments."""
    steps = [rest, rest, rest]
    steps += [rest - v1_gain * model_blocks.SETTLE2_V1[0]] * 3
    steps += [rest - v1_gain * model_blocks.SETTLE2_V1[1] + y2_gain] * 2
    return list(np.cumsum(steps))


def test_int2_gains(tmp_path):
    path = write_record(tmp_path / "settle2.txt", settle2_levels(0.5004, 0.1669),
                        names=("vod",), long_phases=1)
    v1_gain, y2_gain = model_blocks.int2_gains(path)
    assert v1_gain == pytest.approx(0.5004, rel=1e-6)
    assert y2_gain == pytest.approx(0.1669, rel=1e-6)


def test_int2_gains_of_a_weak_ota_are_read(tmp_path):
    # about what int2 gives at ff_hot with its OTA near 20 dB
    path = write_record(tmp_path / "settle2.txt", settle2_levels(0.4204, 0.1162),
                        names=("vod",), long_phases=1)
    assert model_blocks.int2_gains(path) == pytest.approx((0.4204, 0.1162), rel=1e-6)


@pytest.mark.parametrize("v1_gain, y2_gain", [(1.0, 0.1667), (0.5, 1 / 3), (0.25, 0.1667),
                                              (0.5, 1 / 12)])
def test_int2_gains_fail_on_a_factor_of_two(tmp_path, v1_gain, y2_gain):
    path = write_record(tmp_path / "settle2.txt", settle2_levels(v1_gain, y2_gain),
                        names=("vod",), long_phases=1)
    with pytest.raises(model_blocks.BlockError, match="not near"):
        model_blocks.int2_gains(path)


def test_int2_gains_fail_on_a_swapped_sign_or_short_record(tmp_path):
    path = write_record(tmp_path / "settle2.txt", settle2_levels(-0.5, 0.1667),
                        names=("vod",), long_phases=1)
    with pytest.raises(model_blocks.BlockError, match="not near"):
        model_blocks.int2_gains(path)
    path = write_record(tmp_path / "short.txt", settle2_levels(0.5, 0.1667)[:5],
                        names=("vod",), long_phases=1)
    with pytest.raises(model_blocks.BlockError, match="integration phases"):
        model_blocks.int2_gains(path)
