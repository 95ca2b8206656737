# ----------------------------------------------------------------------------
# settle_post.py  settling error against a tenfold integration phase
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import edges, sample_at, settling_error_pct
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

STEP_CYCLE = 10
SAMPLE_BEFORE_EDGE = 2e-9
# the clock generator may pulse a phase while the supply settles at t = 0
START_UP = 100e-9


def phase_ends(path, name="vod"):
    data = read_wrdata(path, [name, "phase_end"])
    t = data["scale"]
    ends = edges(t, data["phase_end"], 0.5 * max(data["phase_end"]), falling=True,
                 after=START_UP)
    if len(ends) < STEP_CYCLE + 1:
        raise ValueError(f"{path}: {len(ends)} integration phases, need {STEP_CYCLE + 1}")
    return sample_at(t, data[name], ends[:STEP_CYCLE + 1] - SAMPLE_BEFORE_EDGE)


def main():
    try:
        normal = phase_ends(run_path("settle_normal.txt"))
        common = phase_ends(run_path("settle_normal.txt"), "vocm")
        tenfold = phase_ends(run_path("settle_long.txt"))
        error = settling_error_pct(normal[STEP_CYCLE], tenfold[STEP_CYCLE],
                                   normal[STEP_CYCLE - 1])
    except (SpiceDataError, ValueError) as problem:
        fail(str(problem))
    print(f"settling_error_pct = {error:.4f}")
    print(f"step_v = {normal[STEP_CYCLE] - normal[STEP_CYCLE - 1]:.4f}")
    print(f"output_cm_v = {common[STEP_CYCLE]:.4f}")


if __name__ == "__main__":
    main()
