#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sndr.py  model SNDR from this corner's block runs
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import mash  # noqa: E402
from model.spice_data import SpiceDataError  # noqa: E402
from model_blocks import BlockError, block_parameters  # noqa: E402

SAMPLES = 2 ** 16
SEED = 7
LEVEL_DBFS = -6
PEAK_DBFS = -2


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        blocks = block_parameters()
        arguments = (blocks["stage1"], blocks["stage2"], blocks["in_band_noise_v"])
        options = {"size": SAMPLES, "seed": SEED, "e1_gain_error": blocks["e1_gain_error"]}
        sndr = mash.sndr(mash.dbfs(LEVEL_DBFS), *arguments, **options)
        peak = mash.sndr(mash.dbfs(PEAK_DBFS), *arguments, **options)
        ideal = mash.sndr(mash.dbfs(LEVEL_DBFS), size=SAMPLES, seed=SEED)
    except (BlockError, SpiceDataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    stage1, stage2 = blocks["stage1"], blocks["stage2"]
    figures = {
        "sndr_db":                  f"{sndr:.2f}",
        "peak_sndr_db":             f"{peak:.2f}",
        "ideal_sndr_db":            f"{ideal:.2f}",
        "ota_gain_min_db":          f"{blocks['ota_gain_db']:.2f}",
        "ota_gain_mid_db":          f"{blocks['ota_gain_mid_db']:.2f}",
        "pole_error_int1_model":    f"{max(stage1.pole_errors):.3e}",
        "pole_error_int2_model":    f"{max(stage2.pole_errors):.3e}",
        "gain_error_int1_model":    f"{stage1.gain_error:.3e}",
        "gain_error_int1_devices":  f"{blocks['int1_gain_error']:.3e}",
        "gain_error_int2_v1":       f"{blocks['int2_v1_gain_error']:.3e}",
        "gain_error_int2_y2":       f"{blocks['int2_y2_gain_error']:.3e}",
        "e1_gain_error_model":      f"{blocks['e1_gain_error']:.3e}",
        "e1_path_error":            f"{blocks['e1_path_error']:.3e}",
        "capacitor_ratio_int1":     f"{blocks['int1_ratio']:.5f}",
        "capacitor_ratio_int2":     f"{blocks['int2_ratio']:.5f}",
        "settling_error_model":     f"{stage1.settling:.3e}",
        "in_band_noise_uv":         f"{1e6 * blocks['in_band_noise_v']:.3f}",
        "node_a_pf":                f"{1e12 * blocks['node_a_f']:.3f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"note: the block runs and the model took {cpu_seconds():.0f} s of CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
