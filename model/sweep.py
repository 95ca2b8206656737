#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  model SNDR against input amplitude per corner
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.mash import VREF, dbfs, input_noise, integrator_from_dict, simulate, sndr  # noqa: E402
from model.measure import sndr_figures  # noqa: E402

AMPLITUDES_DBFS = tuple(sorted(set(range(-80, 1, 5)) | {-6, -2}))
SIZE            = 2 ** 16
# the model bench's seed, so that the -6 and -2 dBFS points repeat its rows
SEED            = 7
ROW_DBFS        = -6
ROW_SNDR_DB     = 78
PEAK_DBFS       = -2

KEYS  = ("corner", "stage1", "stage2", "in_band_noise_v")
TABLE = ("levels", "pole_errors")

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------

def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _stage(path, name, values):
    if not isinstance(values, dict):
        raise SweepError(f"{path}: {name} is not an object")
    for key, value in values.items():
        if key in TABLE:
            if not isinstance(value, list) or not all(_number(x) for x in value):
                raise SweepError(f"{path}: {name}.{key} is not a list of numbers")
        elif not _number(value):
            raise SweepError(f"{path}: {name}.{key} is not a finite number")
    try:
        stage = integrator_from_dict(values)
    except (TypeError, ValueError) as error:
        raise SweepError(f"{path}: {name}: {error}") from None
    if not stage.g > 0:
        raise SweepError(f"{path}: {name}.g must be positive")
    if stage.levels and (stage.levels[0] < 0 or np.any(np.diff(stage.levels) <= 0)):
        raise SweepError(f"{path}: {name}.levels must be non-negative and increasing")
    return stage


def read_parameters(path):
    """Corner, both integrators and the in-band noise of a model_parameters.json.

    Other keys, such as the bench's OTA gains or a note, are left unread.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: file not found")
    try:
        values = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise SweepError(f"{path}: not a JSON object")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise SweepError(f"{path}: missing {', '.join(missing)}")

    corner = values["corner"]
    if not isinstance(corner, str) or not corner.strip() or "," in corner:
        raise SweepError(f"{path}: corner must be a name")
    noise = values["in_band_noise_v"]
    if not _number(noise) or noise < 0:
        raise SweepError(f"{path}: in_band_noise_v must be a non-negative number of volts")
    return {
        "corner": corner.strip(),
        "stage1": _stage(path, "stage1", values["stage1"]),
        "stage2": _stage(path, "stage2", values["stage2"]),
        "in_band_noise_v": float(noise),
    }


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def sweep(parameters, amplitudes=AMPLITUDES_DBFS, size=SIZE, seed=SEED):
    """Model SNDR (dB) at each amplitude (dBFS), one fixed-seed record each."""
    results = []
    for level in amplitudes:
        value = sndr(dbfs(level), parameters["stage1"], parameters["stage2"],
                     parameters["in_band_noise_v"], size=size, seed=seed)
        if not math.isfinite(value):
            raise SweepError(f"{parameters['corner']}: SNDR at {level} dBFS is {value}")
        results.append(value)
    return np.array(results)


def value_at(amplitudes, values, level):
    matches = np.flatnonzero(np.isclose(np.asarray(amplitudes, dtype=float), level))
    if matches.size != 1:
        raise SweepError(f"the sweep has no single point at {level} dBFS")
    return float(np.asarray(values)[matches[0]])


def peak(amplitudes, values):
    """Highest SNDR and its amplitude; the lower amplitude wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(amplitudes):
        raise SweepError("amplitudes and SNDR values differ in length")
    index = int(np.argmax(values))
    return float(values[index]), float(amplitudes[index])


# ----------------------------------------------------------------------------
# Spread over input offsets
# ----------------------------------------------------------------------------

OFFSETS_V       = (0.0, 1e-3, -1e-3, 5e-3, -5e-3)
BENCH_RECORD    = 1024
# mash_sine's differential peak
BENCH_AMPLITUDE = 0.25


def offset_spread(in_band_noise=0.0, offsets=OFFSETS_V, seed=SEED):
    """SNDR of the ideal modulator at -6 dBFS over input offsets.

    Each row holds the offset, the figures of mash_sine's 1024-cycle record
    (tone in bin 1, bins 1 to 4) and the model bench's 2^16-sample SNDR.
    """
    rows = []
    n = np.arange(BENCH_RECORD + 1)
    for offset in offsets:
        u = offset + BENCH_AMPLITUDE * np.sin(2 * np.pi * n / BENCH_RECORD)
        record = simulate(u, noise=input_noise(in_band_noise, u.size, seed))
        short = sndr_figures(VREF * record["y"], 1, BENCH_RECORD // 256)
        rows.append({"offset_v": offset, **short,
                     "model_sndr_db": sndr(dbfs(ROW_DBFS), in_band_noise=in_band_noise,
                                           seed=seed, offset=offset)})
    return rows


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------

def write_csv(path, amplitudes, results):
    corners = list(results)
    lines = [f"# generated by model/sweep.py: model SNDR (dB) at {SIZE} samples, "
             f"seed {SEED}, corners {' '.join(corners)}",
             ",".join(["amplitude_dbfs", *(f"sndr_db_{corner}" for corner in corners)])]
    for index, level in enumerate(amplitudes):
        lines.append(",".join([f"{level:g}",
                               *(f"{results[corner][index]:.2f}" for corner in corners)]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """Amplitudes and {corner: SNDR} of a CSV that write_csv made."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: file not found")
    rows = [(number, line.strip()) for number, line in
            enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise SweepError(f"{path}: no header and data rows")
    header = rows[0][1].split(",")
    if header[0] != "amplitude_dbfs" or len(header) < 2 or not all(
            name.startswith("sndr_db_") and len(name) > 8 for name in header[1:]):
        raise SweepError(f"{path}: header must be amplitude_dbfs,sndr_db_CORNER,...")
    corners = [name[len("sndr_db_"):] for name in header[1:]]
    if len(set(corners)) != len(corners):
        raise SweepError(f"{path}: a corner appears twice")

    table = []
    for number, line in rows[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: non-numeric field in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value is not finite")
        table.append(values)
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: amplitudes must increase")
    return table[:, 0], {corner: table[:, 1 + k] for k, corner in enumerate(corners)}


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(path, amplitudes, results, caption=None, software="model/sweep.py"):
    caption = caption or f"model, {SIZE} samples per point"
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, values in results.items():
        axes.plot(amplitudes, values, marker="o", markersize=3, linewidth=1.2, label=corner)
    axes.axhline(ROW_SNDR_DB, color="black", linestyle="--", linewidth=0.8,
                 label=f"specification, {ROW_SNDR_DB} dB at {ROW_DBFS} dBFS")
    axes.axvline(ROW_DBFS, color="grey", linestyle=":", linewidth=1.0,
                 label=f"{ROW_DBFS} dBFS")
    axes.set_title("SNDR against input amplitude, 1 kHz tone")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=8, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": software})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model SNDR against input amplitude")
    parser.add_argument("parameters", nargs="+", type=Path,
                        help="model_parameters.json of each corner")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--png", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        corners = {}
        for path in args.parameters:
            parameters = read_parameters(path)
            if parameters["corner"] in corners:
                raise SweepError(f"{path}: corner {parameters['corner']} given twice")
            corners[parameters["corner"]] = parameters
        results = {corner: sweep(parameters, AMPLITUDES_DBFS, SIZE, SEED)
                   for corner, parameters in corners.items()}
        write_csv(args.csv, AMPLITUDES_DBFS, results)
        plot(args.png, AMPLITUDES_DBFS, results)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, values in results.items():
        at_row = value_at(AMPLITUDES_DBFS, values, ROW_DBFS)
        best, where = peak(AMPLITUDES_DBFS, values)
        verdict = "meets" if at_row >= ROW_SNDR_DB else "misses"
        print(f"{corner}: {at_row:.2f} dB at {ROW_DBFS} dBFS ({verdict} {ROW_SNDR_DB} dB), "
              f"{value_at(AMPLITUDES_DBFS, values, PEAK_DBFS):.2f} dB at {PEAK_DBFS} dBFS, "
              f"peak {best:.2f} dB at {where:g} dBFS")
    print(f"wrote {args.csv} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
