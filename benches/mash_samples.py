# ----------------------------------------------------------------------------
# mash_samples.py  per-cycle samples of a modulator transient
# ----------------------------------------------------------------------------

import os

import numpy as np

from model.measure import edges, sample_at
from model.spice_data import SpiceDataError, fail, read_wrdata, run_path

SAMPLE_BEFORE_EDGE = 2e-9
# the clock generator may pulse a phase while the supply settles at t = 0
START_UP = 100e-9


def cycle_samples(data, vdd):
    """V1 and V2 before their phases end, and the bits each strobe decided.

    Cycle n ends with the phase 2 that settles v1[n]. s1 follows it, so y1[n]
    is read at the next end of phase 1, where int2 has taken in E1[n] and s2
    is about to decide y2[n]. y2[n] is read at the end of the following
    phase 2. Each vector is trimmed to the cycles that have all four.
    """
    t = data["scale"]
    threshold = 0.5 * vdd
    end2 = edges(t, data["ph2"], threshold, falling=True, after=START_UP)
    end1 = edges(t, data["ph1"], threshold, falling=True, after=START_UP)

    v1, v2, y1, y2 = [], [], [], []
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
    y1 = np.asarray(y1)
    y2 = np.asarray(y2)
    for name, bits in (("y1", y1), ("y2", y2)):
        middle = np.abs(bits - threshold) < 0.3 * vdd
        if np.any(middle):
            raise ValueError(f"{name} is between the rails in {middle.sum()} cycles")
    return {
        "v1": np.asarray(v1),
        "v2": np.asarray(v2),
        "y1": np.where(y1 > threshold, 1, -1),
        "y2": np.where(y2 > threshold, 1, -1),
        "t_end": end2[:len(v1)],
    }


def read_run():
    """The modulator record of the current run, its samples and its supply."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        fail("SIGNOFF_VDD is not set")
    try:
        data = read_wrdata(run_path("mash.txt"),
                           ["vod1", "vod2", "ph1", "ph2", "q1", "q2", "isup"])
        samples = cycle_samples(data, vdd)
    except (SpiceDataError, ValueError) as error:
        fail(str(error))
    return data, samples, vdd
