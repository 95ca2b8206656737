# ----------------------------------------------------------------------------
# settle_post.py  settling error against a tenfold integration phase
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import phase_ends, sample_at, settling_error_pct
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

STEP_CYCLE = 10


def integration_ends(path, names=("vod",)):
    """Each named vector at the ends of the first STEP_CYCLE + 1 integration phases."""
    data = read_wrdata(path, [*names, "phase_end"])
    t = data["scale"]
    instants = phase_ends(t, data["phase_end"])
    if len(instants) < STEP_CYCLE + 1:
        raise ValueError(f"{path}: {len(instants)} integration phases, need {STEP_CYCLE + 1}")
    return {name: sample_at(t, data[name], instants[:STEP_CYCLE + 1]) for name in names}


def main():
    try:
        normal_run = integration_ends(run_path("settle_normal.txt"), ("vod", "vocm"))
        normal, common = normal_run["vod"], normal_run["vocm"]
        tenfold = integration_ends(run_path("settle_long.txt"))["vod"]
        error = settling_error_pct(normal[STEP_CYCLE], tenfold[STEP_CYCLE],
                                   normal[STEP_CYCLE - 1])
    except (SpiceDataError, ValueError) as problem:
        fail(str(problem))
    print(f"settling_error_pct = {error:.4f}")
    print(f"step_v = {normal[STEP_CYCLE] - normal[STEP_CYCLE - 1]:.4f}")
    print(f"output_cm_v = {common[STEP_CYCLE]:.4f}")


if __name__ == "__main__":
    main()
