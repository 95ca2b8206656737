#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mash_sine.py  whole modulator with a -6 dBFS tone: SNDR and supply power
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import mash_chunks  # noqa: E402
from model.measure import combine, sndr_figures, supply_power_mw  # noqa: E402

WARMUP = 8
# One tone period, because two cost about 90 minutes of one thread. The tone
# and its harmonics are fitted at the known frequency and only the tone is
# subtracted, so the harmonics in bins 2 and 3 count with the noise in bins
# 1 to 4.
RECORD = 1024
# combine() drops the first cycle, and cycle_samples needs two more periods
# after the last cycle's V1
TAIL = 3
TONE_PERIODS = 1024        # clock periods per tone period: fs/1024
AMPLITUDE = 0.25           # differential peak, -6 dBFS of 0.5 V
TONE_BIN = 1
BAND_BINS = 4


def tone_source(start_periods):
    """The vid source of a chunk starting at start_periods.

    Globally vid is 0 before WARMUP periods and AMPLITUDE*sin(2 pi f (t -
    WARMUP*tper)) after. A chunk that starts before the tone keeps the
    delay, a later one starts at once with the tone's phase at its start.
    """
    delay = max(WARMUP - start_periods, 0.0)
    cycles = max(start_periods - WARMUP, 0.0) / TONE_PERIODS
    phase_deg = 360.0 * (cycles - int(cycles))
    return (f"vid vid 0 sin(0 {AMPLITUDE} {{1/({TONE_PERIODS}*tper)}} "
            f"{{{mash_chunks.number(delay)}*tper}} 0 {mash_chunks.number(phase_deg)})")


def input_lines(start_periods):
    return mash_chunks.input_network(tone_source(start_periods))


def figures(data, samples, vdd, record):
    """Figures of a record; raises ValueError."""
    y = combine(samples["y1"], samples["y2"])
    if len(y) < WARMUP + record:
        raise ValueError(f"{len(y)} output samples, need {WARMUP + record}")
    t_end = samples["t_end"]
    values = {}
    if record >= RECORD:
        spectrum = sndr_figures(y[WARMUP:WARMUP + RECORD], TONE_BIN, BAND_BINS)
        values["sndr_db"] = f"{spectrum['sndr_db']:.2f}"
        values["hd2_dbc"] = f"{spectrum['hd2_dbc']:.1f}"
        values["hd3_dbc"] = f"{spectrum['hd3_dbc']:.1f}"
    else:
        print(f"note: {record} record cycles hold no whole tone period, sndr_db left out",
              file=sys.stderr)
    power = supply_power_mw(data["scale"], data["isup"], vdd,
                            t_end[WARMUP], t_end[WARMUP + record])
    values["power_mw"] = f"{power:.4f}"
    values["v1_peak_v"] = f"{abs(samples['v1']).max():.4f}"
    values["v2_peak_v"] = f"{abs(samples['v2']).max():.4f}"
    return values


def main(argv=None):
    values = mash_chunks.run_bench("mash_sine", RECORD, WARMUP + TAIL, input_lines, figures,
                                   argv)
    return 1 if values is None else 0


if __name__ == "__main__":
    sys.exit(main())
