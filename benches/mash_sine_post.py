# ----------------------------------------------------------------------------
# mash_sine_post.py  transistor SNDR and supply power
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from mash_samples import read_run
from model.measure import combine, sndr_db, supply_power_mw
from model.spice_data import fail

WARMUP = 32
RECORD = 2048
TONE_BIN = 2
BAND_BINS = 8


def main():
    data, samples, vdd = read_run()

    y = combine(samples["y1"], samples["y2"])
    if len(y) < WARMUP + RECORD:
        fail(f"{len(y)} output samples, need {WARMUP + RECORD}")
    record = y[WARMUP:WARMUP + RECORD]
    t_end = samples["t_end"]
    try:
        sndr = sndr_db(record, TONE_BIN, BAND_BINS)
        power = supply_power_mw(data["scale"], data["isup"], vdd,
                                t_end[WARMUP], t_end[WARMUP + RECORD])
    except ValueError as error:
        fail(str(error))

    print(f"sndr_db = {sndr:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"v1_peak_v = {abs(samples['v1']).max():.4f}")
    print(f"v2_peak_v = {abs(samples['v2']).max():.4f}")


if __name__ == "__main__":
    main()
