# ----------------------------------------------------------------------------
# pole_post.py  integrator pole error from held-input segments
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import edges, pole_error_fit, sample_at
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

# hold segments of the decks' input schedule, in cycles
HOLDS = [(20, 40), (75, 95)]
SAMPLE_BEFORE_EDGE = 2e-9
# the clock generator may pulse a phase while the supply settles at t = 0
START_UP = 100e-9


def main():
    try:
        data = read_wrdata(run_path("pole.txt"), ["vod", "vocm", "phase_end"])
        t = data["scale"]
        ends = edges(t, data["phase_end"], 0.5 * max(data["phase_end"]), falling=True,
                 after=START_UP)
        instants = ends - SAMPLE_BEFORE_EDGE
        vod = sample_at(t, data["vod"], instants)
        vocm = sample_at(t, data["vocm"], instants)
    except (SpiceDataError, ValueError) as error:
        fail(str(error))

    if len(vod) < HOLDS[-1][1]:
        fail(f"only {len(vod)} integration phases in the record, need {HOLDS[-1][1]}")
    segments = [vod[start:stop] for start, stop in HOLDS]
    try:
        fit = pole_error_fit(segments, shared_offset=True)
    except ValueError as error:
        fail(str(error))

    print(f"pole_error = {abs(fit['eps']):.4e}")
    print(f"pole_error_signed = {fit['eps']:.4e}")
    print(f"pole_fit_stderr = {fit['eps_stderr']:.3e}")
    print(f"hold_level_high_v = {fit['levels'][0]:.4f}")
    print(f"hold_level_low_v = {fit['levels'][1]:.4f}")
    print(f"output_cm_v = {vocm[HOLDS[0][0]:].mean():.4f}")


if __name__ == "__main__":
    main()
