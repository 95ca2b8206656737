# ----------------------------------------------------------------------------
# alt_y1_post.py  second integrator step against y1 pairings
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import SAMPLE_BEFORE_EDGE, START_UP, VREF, edges, sample_at
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

# Sign convention, from the wiring of nyala_int2: vod = outp - outn,
# V1 = v1p - v1n, and y1 = +1 while the bench's y1 node is high, which puts
# vrefn on the positive Cy1 plate as the modulator's y1 = 1 does. Each
# phase 1 then moves vod by g2 (y1 Vref - V1/g1 - y2 Vref), so the fit
# should give +1/6 on y1 Vref, -1/2 on V1 and -Vref/6 as the constant of
# the held y2 = 1.

CYCLES = 40
WARM_UP = 8
# a sampled y1 closer than this share of its swing to mid-level is mid-edge
BIT_MARGIN = 0.25


# ----------------------------------------------------------------------------
# Per-cycle samples
# ----------------------------------------------------------------------------

def cycle_samples(t, vod, phase1, v1, y1_level):
    """vod at the end of every whole phase 1, the y1 bit in it, V1 at its start.

    V1 is read where phase 1 begins, which is the level Cv held at the end
    of the phase 2 before.
    """
    phase1 = np.asarray(phase1, dtype=float)
    threshold = 0.5 * (phase1.max() + phase1.min())
    ends = edges(t, phase1, threshold, falling=True, after=START_UP)
    starts = edges(t, phase1, threshold, falling=False, after=START_UP)

    # each end with the last start before it
    index = np.searchsorted(starts, ends) - 1
    whole = index >= 0
    ends, index = ends[whole], index[whole]
    if ends.size == 0:
        raise ValueError("no whole phase 1 in the record")
    if np.unique(index).size != index.size:
        raise ValueError("phase 1 falls twice without rising in between")
    starts = starts[index]

    # y1 bits
    instants = ends - SAMPLE_BEFORE_EDGE
    level = np.asarray(y1_level, dtype=float)
    high, low = level.max(), level.min()
    if high - low < 0.5:
        raise ValueError(f"y1 spans only {high - low:.3g} V and never switches")
    sampled = sample_at(t, level, instants)
    middle = 0.5 * (high + low)
    unsettled = np.abs(sampled - middle) < BIT_MARGIN * (high - low)
    if np.any(unsettled):
        first = instants[unsettled][0]
        raise ValueError(f"y1 is between levels at {first:.6g} s, at the end of phase 1")

    return {
        "vod":   sample_at(t, vod, instants),
        "y1":    np.where(sampled > middle, 1.0, -1.0),
        "v1":    sample_at(t, v1, starts),
        "count": int(ends.size),
    }


# ----------------------------------------------------------------------------
# Step fits
# ----------------------------------------------------------------------------

def pairing_fit(step, y1, v1, vref=VREF):
    """Least squares of step = a y1 vref + b V1 + constant.

    With y2 held, its term and the offset merge into the constant.
    """
    step, y1, v1 = (np.asarray(values, dtype=float) for values in (step, y1, v1))
    if not step.shape == y1.shape == v1.shape or step.ndim != 1:
        raise ValueError("step, y1 and V1 must be one-dimensional and of equal length")
    matrix = np.column_stack([vref * y1, v1, np.ones(step.size)])
    if step.size <= matrix.shape[1]:
        raise ValueError(f"{step.size} steps are too few for the fit")
    solution, _, rank, _ = np.linalg.lstsq(matrix, step, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("step fit is rank deficient (y1 or V1 does not vary)")
    residual = step - matrix @ solution
    return {
        "gain":     float(solution[0]),
        "v1_gain":  float(solution[1]),
        "constant": float(solution[2]),
        "rms":      float(np.sqrt(np.mean(residual ** 2))),
    }


def compare_pairings(vod, y1, v1, warm_up=WARM_UP, vref=VREF):
    """Fits of the step of every cycle from warm_up on, in both pairings.

    The designed pairing takes the bit of the same phase 1 as V1, the
    shifted one the bit of the phase 1 before.
    """
    vod, y1, v1 = (np.asarray(values, dtype=float) for values in (vod, y1, v1))
    if not vod.shape == y1.shape == v1.shape or vod.ndim != 1:
        raise ValueError("vod, y1 and V1 must be one-dimensional and of equal length")
    if not np.all(np.isin(y1, (-1.0, 1.0))):
        raise ValueError("y1 must hold only +1 and -1")

    cycles = np.arange(max(warm_up, 1), vod.size)
    if cycles.size < 8:
        raise ValueError(f"{cycles.size} cycles after a warm-up of {warm_up}, need 8")

    # pairings must differ
    both = np.column_stack([y1[cycles], y1[cycles - 1], v1[cycles], np.ones(cycles.size)])
    if np.linalg.matrix_rank(both) < both.shape[1]:
        raise ValueError(
            "the y1 pattern cannot tell the pairings apart; a plain alternation "
            "makes the previous bit the negated present one")

    step = vod[cycles] - vod[cycles - 1]
    designed = pairing_fit(step, y1[cycles], v1[cycles], vref)
    shifted = pairing_fit(step, y1[cycles - 1], v1[cycles], vref)
    return designed, shifted, int(cycles.size)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    try:
        data = read_wrdata(run_path("alt_y1.txt"), ["vod", "phase1", "v1", "y1"])
        samples = cycle_samples(data["scale"], data["vod"], data["phase1"], data["v1"],
                                data["y1"])
    except (SpiceDataError, ValueError) as error:
        fail(str(error))

    if samples["count"] < CYCLES:
        fail(f"only {samples['count']} whole phase 1 in the record, need {CYCLES}")
    try:
        designed, shifted, fitted = compare_pairings(samples["vod"], samples["y1"],
                                                     samples["v1"])
    except ValueError as error:
        fail(str(error))
    if designed["rms"] <= 0:
        fail("the designed pairing fits exactly, so the record holds no real steps")

    print(f"alt_y1_step_rms_mv = {1e3 * designed['rms']:.4f}")
    print(f"alt_y1_shifted_rms_mv = {1e3 * shifted['rms']:.4f}")
    print(f"alt_y1_rms_ratio = {shifted['rms'] / designed['rms']:.1f}")
    print(f"alt_y1_gain = {designed['gain']:.5f}")
    print(f"alt_y1_shifted_gain = {shifted['gain']:.5f}")
    print(f"v1_gain = {designed['v1_gain']:.5f}")
    print(f"alt_y1_constant_mv = {1e3 * designed['constant']:.3f}")
    print(f"alt_y1_fit_cycles = {fitted}")
    print(f"int2_peak_v = {np.abs(samples['vod'][WARM_UP:]).max():.4f}")


if __name__ == "__main__":
    main()
