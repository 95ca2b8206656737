# ----------------------------------------------------------------------------
# mash_samples.py  per-cycle samples of a modulator transient
# ----------------------------------------------------------------------------

import numpy as np

from model.measure import SAMPLE_BEFORE_EDGE, START_UP, edges, sample_at



def cycle_samples(data, vdd):
    """V1 and V2 before their phases end, and the bits each strobe decided.

    Cycle n ends with the phase 2 that settles v1[n]. s1 follows it, so y1[n]
    is read at the next end of phase 1, where int2 has taken in E1[n] and s2
    is about to decide y2[n]. y2[n] is read at the end of the following
    phase 2. Int1's DAC uses y1[n] in that phase 2 as well, so y1 is read
    there once more as y1_dac[n]. Each vector is trimmed to the cycles that
    have all of them.
    """
    t = data["scale"]
    threshold = 0.5 * vdd
    end2 = edges(t, data["ph2"], threshold, falling=True, after=START_UP)
    end1 = edges(t, data["ph1"], threshold, falling=True, after=START_UP)

    v1, v2, y1, y2, y1_dac = [], [], [], [], []
    for stop in end2:
        later1 = end1[end1 > stop]
        if len(later1) == 0:
            break
        stop1 = later1[0]
        later2 = end2[end2 > stop1]
        if len(later2) == 0:
            break
        v1.append(sample_at(t, data["vod1"], stop - SAMPLE_BEFORE_EDGE))
        v2.append(sample_at(t, data["vod2"], stop1 - SAMPLE_BEFORE_EDGE))
        y1.append(sample_at(t, data["q1"], stop1 - SAMPLE_BEFORE_EDGE))
        y2.append(sample_at(t, data["q2"], later2[0] - SAMPLE_BEFORE_EDGE))
        y1_dac.append(sample_at(t, data["q1"], later2[0] - SAMPLE_BEFORE_EDGE))
    y1 = np.asarray(y1)
    y2 = np.asarray(y2)
    y1_dac = np.asarray(y1_dac)
    for name, bits in (("y1", y1), ("y2", y2), ("y1 at the end of phase 2", y1_dac)):
        middle = np.abs(bits - threshold) < 0.3 * vdd
        if np.any(middle):
            raise ValueError(f"{name} is between the rails in {middle.sum()} cycles")
    return {
        "v1": np.asarray(v1),
        "v2": np.asarray(v2),
        "y1": np.where(y1 > threshold, 1, -1),
        "y2": np.where(y2 > threshold, 1, -1),
        "y1_dac": np.where(y1_dac > threshold, 1, -1),
        "t_end": end2[:len(v1)],
    }


def y1_dac_mismatches(y1, y1_dac):
    """Cycles in which int1's DAC (phase 2) held another bit than int2 and the
    combiner (phase 1) used."""
    y1 = np.asarray(y1)
    y1_dac = np.asarray(y1_dac)
    if y1.shape != y1_dac.shape or y1.ndim != 1:
        raise ValueError(f"y1 has shape {y1.shape}, y1_dac {y1_dac.shape}")
    for name, bits in (("y1", y1), ("y1_dac", y1_dac)):
        if not np.all(np.isin(bits, (-1, 1))):
            raise ValueError(f"{name} must hold only +1 and -1")
    return int(np.count_nonzero(y1 != y1_dac))
