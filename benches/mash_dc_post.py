# ----------------------------------------------------------------------------
# mash_dc_post.py  E1 cancellation of the transistor modulator
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from mash_samples import read_run
from model.measure import e1_leak
from model.spice_data import fail

WARMUP = 20
RECORD = 400
INPUT_V = 0.2113


def main():
    _, samples, _ = read_run()
    if len(samples["v1"]) < WARMUP + RECORD:
        fail(f"{len(samples['v1'])} cycles in the record, need {WARMUP + RECORD}")

    window = slice(WARMUP, WARMUP + RECORD)
    try:
        leak = e1_leak(samples["v1"][window], samples["y1"][window],
                       samples["y2"][window], u=INPUT_V)
    except ValueError as error:
        fail(str(error))
    mean_output = 0.5 * (samples["y1"][window].mean())

    print(f"e1_leak = {leak:.4f}")
    print(f"stage1_mean_v = {mean_output:.4f}")
    print(f"v1_peak_v = {abs(samples['v1'][window]).max():.4f}")
    print(f"v2_peak_v = {abs(samples['v2'][window]).max():.4f}")


if __name__ == "__main__":
    main()
