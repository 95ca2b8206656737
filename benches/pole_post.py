# ----------------------------------------------------------------------------
# pole_post.py  integrator pole error from held-input segments
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import phase_ends, pole_error_fit, sample_at
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

# hold segments and predictor-checked ramp cycles of each deck's schedule
SCHEDULES = {
    "pole1": {"holds": [(9, 21), (36, 48)], "ramps": [(1, 6), (22, 33)]},
    "pole2": {"holds": [(9, 28), (42, 62)], "ramps": []},
}
# A missing predictor misses by the whole step and an inverted one by twice
# it. A working one misses by the OTA's finite-gain error of phase 1, about
# 0.5 % of the output level, which the stored error on Cc then cancels.
PREDICTOR_TOLERANCE = 0.10
STACK = ("m4", "m5", "m6", "m7", "m8", "m9", "m10", "m11")


def predictor_error(predicted, results, cycles):
    """Largest |prediction - result| over the cycles' steps.

    predicted[k] is the output at the end of the predicting phase of cycle k
    and results[k] the output at the end of its integration phase, so the
    step of cycle k is results[k] - results[k - 1]. Returns a fraction."""
    worst = 0.0
    for first, stop in cycles:
        for cycle in range(max(first, 1), stop):
            step = results[cycle] - results[cycle - 1]
            if abs(step) < 1e-6:
                raise ValueError(f"cycle {cycle}: no step to predict")
            worst = max(worst, abs(predicted[cycle] - results[cycle]) / abs(step))
    return worst


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in SCHEDULES:
        fail(f"first argument must name the bench's schedule: {', '.join(SCHEDULES)}")
    holds, ramps = SCHEDULES[bench]["holds"], SCHEDULES[bench]["ramps"]

    try:
        data = read_wrdata(run_path("pole.txt"), ["vod", "vocm", "phase_end", "predict_end"])
        stack = read_wrdata(run_path("stack.txt"), [*STACK, "phase_end"])
        t = data["scale"]
        instants = phase_ends(t, data["phase_end"])
        vod = sample_at(t, data["vod"], instants)
        vocm = sample_at(t, data["vocm"], instants)
        margins = {device: sample_at(stack["scale"], stack[device], instants)
                   for device in STACK}
        predicted = sample_at(t, data["vod"], phase_ends(t, data["predict_end"]))
    except (SpiceDataError, ValueError) as error:
        fail(str(error))

    if len(vod) < holds[-1][1]:
        fail(f"only {len(vod)} integration phases in the record, need {holds[-1][1]}")
    segments = [vod[start:stop] for start, stop in holds]
    try:
        fit = pole_error_fit(segments, shared_offset=True)
    except ValueError as error:
        fail(str(error))

    print(f"pole_error = {abs(fit['eps']):.4e}")
    print(f"pole_error_signed = {fit['eps']:.4e}")
    print(f"pole_fit_stderr = {fit['eps_stderr']:.3e}")
    print(f"hold_level_high_v = {fit['levels'][0]:.4f}")
    print(f"hold_level_low_v = {fit['levels'][1]:.4f}")
    print(f"output_cm_v = {vocm[holds[0][0]:].mean():.4f}")

    # stack margins at the last sample of each hold
    lowest = np.inf
    for (start, stop), level in zip(holds, ("high", "low")):
        for device in STACK:
            margin = margins[device][stop - 1]
            lowest = min(lowest, margin)
            print(f"stack_margin_{device}_{level}_mv = {1e3 * margin:.1f}")
    print(f"stack_margin_min_mv = {1e3 * lowest:.1f}")

    if ramps:
        # index k of both is cycle k: phase 1 ends half a period before phase 2
        try:
            worst = predictor_error(predicted, vod, ramps)
        except (ValueError, IndexError) as error:
            fail(f"predictor check: {error}")
        print(f"predictor_error_pct = {100 * worst:.3f}")
        if worst > PREDICTOR_TOLERANCE:
            fail(f"the prediction misses the next integration result by {100 * worst:.2f} % "
                 f"of the step, more than {100 * PREDICTOR_TOLERANCE:.0f} %: is the predictor "
                 "branch connected?")


if __name__ == "__main__":
    main()
