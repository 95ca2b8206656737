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
from model.measure import combine, e1_leak  # noqa: E402

WARMUP = 20
RECORD = 400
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
