#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mash_dc.py  whole modulator at a held input: E1 cancellation
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import mash_chunks  # noqa: E402
from combiner_replay import replay  # noqa: E402
from mash_samples import y1_dac_mismatches  # noqa: E402
from model.measure import G1, G2, VREF, combine, e1_leak  # noqa: E402

WARMUP = 20
# The record is sized by count from its figures' resolution:
#   e1_leak                standard error 0.0011 to 0.0016 over 160 cycles at
#                          the three corners, and 0.0019 over 128 at ff_hot,
#                          under a fortieth of its margin, printed as a note
#   stage1_mean_error_pct  stage 1's mean is off by at most its V1 swing over
#                          g1 N, 0.33 V at tt, so 96 cycles resolve 4.9 % of
#                          the input (400 cycles 1.2 %)
#   y1_dac_mismatches      none in N cycles bounds the rate below 3/N (95 %)
# 96 cycles keep ff_hot, the slowest corner, under 6 CPU minutes.
RECORD = 96
# periods after the record for the last cycle's bits and the combiner's
# code of it, which leaves the RTL three falling clk edges later
TAIL = 4
# the combiner's code of cycle n leaves at the clk fall after cycle n + 3
COMBINER_LATENCY = 3
# no simple fraction of Vref, so stage 1 has no short pattern
INPUT_V = 0.2113


def input_lines(start_periods):
    """The held input; it does not depend on the chunk's start."""
    return mash_chunks.input_network(f"vid vid 0 {INPUT_V}")


def combiner_codes(data, samples, vdd, directory):
    """The combiner RTL's code of each cycle of cycle_samples, from the record.

    Element n is the code that combine(y1, y2)[n] forms, or 0 where the RTL
    gave none.
    """
    codes, times = replay(data["scale"], data["clk"], data["q1"], data["q2"], vdd, directory)
    ends = samples["t_end"]
    if len(ends) < 2:
        raise ValueError("fewer than two cycles in the record")
    # Only the first clk fall after a cycle's end belongs to it. Falls after
    # the last read cycle would otherwise land on that cycle too.
    before = np.searchsorted(ends, times) - 1
    follows = (before >= 0) & (times - ends[np.maximum(before, 0)] < 0.75 * np.median(np.diff(ends)))
    cycle = before - COMBINER_LATENCY
    by_cycle = np.zeros(len(ends), dtype=int)
    inside = follows & (cycle >= 0) & (cycle < len(ends))
    by_cycle[cycle[inside]] = codes[inside]
    return by_cycle


def coefficient_standard_error(response, regressors):
    """Least-squares coefficients and their standard errors.

    regressors is samples x terms. The error comes from the residual's
    variance over the degrees of freedom that the fit leaves.
    """
    response = np.asarray(response, dtype=float)
    regressors = np.asarray(regressors, dtype=float)
    if regressors.ndim != 2 or regressors.shape[0] != response.size:
        raise ValueError(f"regressors of shape {regressors.shape} for {response.size} samples")
    freedom = response.size - regressors.shape[1]
    if freedom < 1:
        raise ValueError(f"{response.size} samples leave no freedom for "
                         f"{regressors.shape[1]} terms")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(regressors))):
        raise ValueError("NaN or inf in the regression")
    normal = regressors.T @ regressors
    if np.linalg.matrix_rank(normal) < regressors.shape[1]:
        raise ValueError("the regressors are not independent")
    coefficients = np.linalg.solve(normal, regressors.T @ response)
    residual = response - regressors @ coefficients
    variance = residual @ residual / freedom
    return coefficients, np.sqrt(variance * np.diag(np.linalg.inv(normal)))


def e1_leak_standard_error(v1, y1, y2, u, v2, y, vref=VREF, g1=G1, g2=G2):
    """Standard error of e1_leak with v2 and the codes y, over the same regressors."""
    v1, y1, y2, v2 = (np.asarray(values, dtype=float) for values in (v1, y1, y2, v2))
    y = np.asarray(y, dtype=float)
    if not (v1.size == y1.size == y2.size == v2.size == y.size + 1):
        raise ValueError("v1, y1, y2 and v2 need one cycle more than the codes y")
    residual = vref * y - np.broadcast_to(np.asarray(u, dtype=float), v1.shape)[:-1]
    first = np.diff(vref * y1 - v1 / g1)
    second = np.diff(vref * y2 - v2 / g2, n=2)
    _, errors = coefficient_standard_error(residual[1:], np.column_stack([first[1:], second]))
    return float(errors[0])


def figures(data, samples, vdd, record):
    """Figures of a record; raises ValueError."""
    if len(samples["v1"]) < WARMUP + record:
        raise ValueError(f"{len(samples['v1'])} cycles in the record, need {WARMUP + record}")
    window = slice(WARMUP, WARMUP + record)
    directory = Path(os.environ.get("SIGNOFF_DIR", ".")) / "combiner"
    rtl = combiner_codes(data, samples, vdd, directory)[WARMUP:WARMUP + record - 1]
    if np.any(rtl == 0):
        raise ValueError(f"the combiner RTL gave no code for {np.sum(rtl == 0)} record cycles")
    model = combine(samples["y1"][window], samples["y2"][window])
    leak = e1_leak(samples["v1"][window], samples["y1"][window], samples["y2"][window],
                   u=INPUT_V, v2=samples["v2"][window], y=rtl)
    error = e1_leak_standard_error(samples["v1"][window], samples["y1"][window],
                                   samples["y2"][window], INPUT_V, samples["v2"][window], rtl)
    # on stderr, because a line on stdout would be a figure of the bench
    print(f"note: e1_leak standard error {error:.5f} over {record} cycles", file=sys.stderr)
    mean_output = 0.5 * samples["y1"][window].mean()
    return {
        "e1_leak": f"{leak:.4f}",
        "combiner_differences": str(int(np.count_nonzero(rtl != model))),
        "stage1_mean_v": f"{mean_output:.4f}",
        "stage1_mean_error_pct": f"{100 * (mean_output - INPUT_V) / INPUT_V:.3f}",
        "v1_peak_v": f"{abs(samples['v1'][window]).max():.4f}",
        "v2_peak_v": f"{abs(samples['v2'][window]).max():.4f}",
        "y1_dac_mismatches": str(y1_dac_mismatches(samples["y1"][window],
                                                   samples["y1_dac"][window])),
    }


def main(argv=None):
    values = mash_chunks.run_bench("mash_dc", RECORD, WARMUP + TAIL, input_lines, figures, argv)
    if values is None:
        return 1
    mismatches = int(values["y1_dac_mismatches"])
    if mismatches:
        print(f"error: y1 changed between the end of phase 1 and the end of the following "
              f"phase 2 in {mismatches} record cycles, so int1's DAC used another bit "
              "than the recorded one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
