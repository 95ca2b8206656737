# ----------------------------------------------------------------------------
# pole_post.py  integrator pole error from held-input segments
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import phase_ends, pole_error_fit, sample_at
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

# Fitted samples of each hold and predictor-checked ramp cycles, as
# [first, stop). The zero hold's first five cycles are left to the common
# mode, which starts up to 5 mV off at ff_hot. Each end drops the samples
# whose step still settles from the ramp (two in pole1, one in pole2). Four
# or five samples per end hold the standard error below 1e-6 at every
# corner, against 2e-5 allowed, and fewer would rest each end on two steps.
SCHEDULES = {
    "pole1": {"zero": (5, 10), "high": (14, 18), "low": (24, 28), "ramps": [(11, 12), (19, 22)]},
    "pole2": {"zero": (5, 10), "high": (13, 18), "low": (23, 28), "ramps": []},
}
LIMIT = 2e-4
# A fit whose standard error reaches a tenth of the limit cannot tell a pass
# from a miss near the limit.
STDERR_LIMIT = LIMIT / 10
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
    schedule = SCHEDULES[bench]
    zero, ends, ramps = schedule["zero"], {"high": schedule["high"], "low": schedule["low"]}, \
        schedule["ramps"]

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

    last = max(stop for _, stop in [zero, *ends.values()])
    if len(vod) < last:
        fail(f"only {len(vod)} integration phases in the record, need {last}")
    try:
        fit = pole_error_fit([vod[start:stop] for start, stop in ends.values()],
                             zero=vod[zero[0]:zero[1]])
    except ValueError as error:
        fail(str(error))

    # pole error at each swing end against the zero hold's offset
    print(f"pole_error = {abs(fit['eps']):.4e}")
    print(f"pole_error_signed = {fit['eps']:.4e}")
    print(f"pole_fit_stderr = {max(fit['eps_stderr_each']):.3e}")
    for level, eps, stderr, mean in zip(ends, fit["eps_each"], fit["eps_stderr_each"],
                                        fit["levels"]):
        print(f"pole_error_{level} = {eps:.4e}")
        print(f"pole_fit_stderr_{level} = {stderr:.3e}")
        print(f"hold_level_{level}_v = {mean:.4f}")
    print(f"pole_offset_uv = {1e6 * fit['offsets'][0]:.3f}")
    print(f"pole_offset_stderr_uv = {1e6 * fit['offset_stderr']:.3f}")
    print(f"hold_level_zero_mv = {1e3 * fit['zero_level']:.3f}")
    print(f"output_cm_v = {vocm[zero[0]:last].mean():.4f}")
    print(f"output_cm_drift_mv = {1e3 * (vocm[zero[1] - 1] - vocm[zero[0]]):.3f}")

    # stack margins at the last sample of each swing end
    # Device vectors that ngspice was not asked to save read as one constant.
    if all(np.ptp(stack[device]) == 0 for device in STACK):
        fail("every stack margin is constant through the record: were the device "
             "vectors saved?")
    lowest = np.inf
    for level, (start, stop) in ends.items():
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

    noisy = [level for level, stderr in zip(ends, fit["eps_stderr_each"])
             if not stderr <= STDERR_LIMIT]
    if noisy:
        fail(f"pole fit at the {' and '.join(noisy)} end has a standard error above "
             f"{STDERR_LIMIT:.0e}, a tenth of the limit: the holds are too short or "
             "still settling")


if __name__ == "__main__":
    main()
