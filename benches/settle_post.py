# ----------------------------------------------------------------------------
# settle_post.py  settling error and gain of the first integrator
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import phase_ends, sample_at, settling_error_pct
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

STEP_CYCLE   = 8
# middle cycles of the -0.125 V and +0.125 V segments
GAIN_CYCLES  = (3, 6)
GAIN_INPUT_V = 0.125
# the step cycle's integration phase, in normal phases
LONG_PHASES  = 11


def settle_record(path, names=("vod", "vocm")):
    """Named vectors at the integration ends of a settle run.

    Returns each vector at the ends of cycles 0 to STEP_CYCLE - 1, at the end
    that the step cycle's phase would have had with the normal clock, and at
    the end of its long phase.
    """
    data = read_wrdata(path, [*names, "phase_end"])
    t = data["scale"]
    instants = phase_ends(t, data["phase_end"])
    if len(instants) < STEP_CYCLE + 1:
        raise ValueError(f"{path}: {len(instants)} integration phases, need {STEP_CYCLE + 1}")
    period = float(np.median(np.diff(instants[:STEP_CYCLE])))
    long_phase = instants[STEP_CYCLE] - instants[STEP_CYCLE - 1]
    expected = (1 + (LONG_PHASES - 1) / 2) * period
    if abs(long_phase - expected) > 0.01 * period:
        raise ValueError(f"{path}: the step cycle ends {long_phase * 1e6:.4f} us after the "
                         f"one before it, not {expected * 1e6:.4f} us")
    normal_end = instants[STEP_CYCLE - 1] + period
    values = {}
    for name in names:
        vector = data[name]
        values[name] = {
            "ends": sample_at(t, vector, instants[:STEP_CYCLE]),
            "normal": sample_at(t, vector, normal_end),
            "long": sample_at(t, vector, instants[STEP_CYCLE]),
        }
    return values


def figures(record):
    """settling error (%), step (V), output common mode (V) and gain (V/V)."""
    vod = record["vod"]
    start = vod["ends"][STEP_CYCLE - 1]
    down = np.diff(vod["ends"])[GAIN_CYCLES[0] - 1]
    up = np.diff(vod["ends"])[GAIN_CYCLES[1] - 1]
    gain = (up - down) / (2 * GAIN_INPUT_V)
    if not 0.2 < gain < 0.5:
        raise ValueError(f"the gain segments give {gain:.4g} V/V, not near 1/3")
    return {
        "settling_error_pct": settling_error_pct(vod["normal"], vod["long"], start),
        "step_v": vod["normal"] - start,
        "output_cm_v": record["vocm"]["normal"],
        "gain_v_per_v": gain,
    }


def main():
    try:
        values = figures(settle_record(run_path("settle.txt")))
    except (SpiceDataError, ValueError) as problem:
        fail(str(problem))
    print(f"settling_error_pct = {values['settling_error_pct']:.4f}")
    print(f"step_v = {values['step_v']:.4f}")
    print(f"output_cm_v = {values['output_cm_v']:.4f}")
    print(f"int1_gain = {values['gain_v_per_v']:.6f}")


if __name__ == "__main__":
    main()
