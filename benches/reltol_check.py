#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reltol_check.py  modulator bench tolerances against a tight reference
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import mash_chunks  # noqa: E402
import mash_sine  # noqa: E402
from mash_samples import cycle_samples  # noqa: E402
from model.mash import FULL_SCALE, OSR, VREF  # noqa: E402
from model.measure import START_UP, combine, e1_leak, edges  # noqa: E402
from model.spice_data import SpiceDataError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

WARMUP    = 16
RECORD    = 256
TAIL      = mash_sine.TAIL
VDD       = 1.2
# a tenth of the margins: model_agreement's 1 % of full scale, and the
# distance of the reference's e1_leak from transistor_cancellation's 0.1
LIMIT_PCT       = 0.1
E1_LEAK_LIMIT   = 0.1
MARGIN_SHARE    = 0.1
# a comparison shorter than one chunk would not cross a chunk restart
SHORTEST_COMPARISON = mash_chunks.CHUNK_CYCLES
# a cycle lost in one run would shift every later cycle against the other
ALIGNMENT = 10e-9

# Reference: reltol and chgtol tenfold below the benches', ngspice's default trtol of 7 and
# the 10 ns maximum step of the earlier 12-cycle comparison, so that no tolerance is looser.
REFERENCE = {
    "options":      "reltol=2e-5 trtol=7 chgtol=3e-16 rshunt=1e12 num_threads=1",
    "steps":        ("10n", "7n", "5n", "3n"),
    "last_step":    "3n",
    "last_options": "reltol=1e-5 trtol=7 chgtol=1e-16 rshunt=1e12 num_threads=1",
}
BENCH = {
    "options":      mash_chunks.OPTIONS,
    "steps":        mash_chunks.MAX_STEPS,
    "last_step":    mash_chunks.LAST_STEP,
    "last_options": mash_chunks.LAST_OPTIONS,
}


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# The tone starts with the run, not after the warm-up. At a zero input the
# start-up's first decision picks the phase of stage 1's period-2 idle
# pattern. With the tone started after 16 cycles, the two runs idled in
# opposite phases until it had run for a cycle.
def input_lines(start_periods):
    """mash_sine's tone, started at t = 0."""
    return mash_sine.input_lines(start_periods + mash_sine.WARMUP)


def tone(t, tper=None):
    """The differential input of input_lines at global time t."""
    tper = mash_chunks.source_period() if tper is None else tper
    return mash_chunks.sine_value(t, 0.0, mash_sine.AMPLITUDE,
                                  1 / (mash_sine.TONE_PERIODS * tper))


def sample_instants(data, t_end, vdd=VDD):
    """The end of the phase 1 that follows each t_end.

    Int1 samples the input in phase 1 and integrates it in the phase 2 that
    ends the next cycle, so this is the input taken in between v1[n] and
    v1[n + 1].
    """
    ends = edges(data["scale"], data["ph1"], 0.5 * vdd, falling=True, after=START_UP)
    later = np.searchsorted(ends, t_end, side="right")
    if len(later) == 0 or later[-1] >= len(ends):
        raise ValueError("the record ends before the phase 1 that follows its last cycle")
    return ends[later]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _cycles(name, samples):
    try:
        columns = {key: np.asarray(samples[key], dtype=float)
                   for key in ("v1", "v2", "y1", "y2")}
    except KeyError as error:
        raise ValueError(f"{name} samples have no {error.args[0]}") from None
    except (TypeError, ValueError):
        raise ValueError(f"{name} samples are not numbers") from None
    sizes = {key: values.shape for key, values in columns.items()}
    if any(len(shape) != 1 for shape in sizes.values()) or len(set(sizes.values())) != 1:
        raise ValueError(f"{name} samples differ in shape: {sizes}")
    for key, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} {key} holds NaN or inf")
    for key in ("y1", "y2"):
        if not np.all(np.isin(columns[key], (-1.0, 1.0))):
            raise ValueError(f"{name} {key} must hold only +1 and -1")
    if "t_end" in samples:
        columns["t_end"] = np.asarray(samples["t_end"], dtype=float)
        if columns["t_end"].shape != columns["v1"].shape:
            raise ValueError(f"{name} t_end differs in shape from its samples")
    return columns


def compare(bench, reference, start, count, full_scale=FULL_SCALE):
    """Per-cycle differences of two runs over cycles start..start+count-1.

    V1 and V2 are compared only over the cycles before the first one in
    which y1 or y2 differ, because the loop takes another path after one
    flipped bit. Bits that differ before start are counted apart, and a
    state they leave behind shows in V1. Differences are in % of
    full_scale, None where no cycle is left to compare.
    """
    first_run = _cycles("bench", bench)
    second_run = _cycles("reference", reference)
    if start < 1 or count < 2:
        raise ValueError("the record needs a cycle before it and at least two cycles")
    end = start + count
    for name, record in (("bench", first_run), ("reference", second_run)):
        if record["v1"].size < end:
            raise ValueError(f"the {name} run has {record['v1'].size} cycles, need {end}")
    if "t_end" in first_run and "t_end" in second_run:
        shift = np.abs(first_run["t_end"][:end] - second_run["t_end"][:end]).max()
        if shift > ALIGNMENT:
            raise ValueError(f"cycles of the two runs end up to {shift * 1e9:.3g} ns apart")

    differing = ((first_run["y1"][:end] != second_run["y1"][:end])
                 | (first_run["y2"][:end] != second_run["y2"][:end]))
    first = start + int(np.argmax(differing[start:])) if differing[start:].any() else None
    stop = end if first is None else first
    window = slice(start, end)
    extended = slice(start - 1, end)
    codes = [combine(record["y1"][extended], record["y2"][extended])
             for record in (first_run, second_run)]

    result = {
        "first_differing_cycle": first,
        "compared_cycles":       stop - start,
        "warmup_differences":    int(np.count_nonzero(differing[:start])),
        "y1_differences":        int(np.count_nonzero(first_run["y1"][window]
                                                      != second_run["y1"][window])),
        "y2_differences":        int(np.count_nonzero(first_run["y2"][window]
                                                      != second_run["y2"][window])),
        "code_differences":      int(np.count_nonzero(codes[0] != codes[1])),
    }
    for key in ("v1", "v2"):
        difference = first_run[key][start:stop] - second_run[key][start:stop]
        if difference.size:
            result[f"{key}_rms_pct"] = float(100 * np.sqrt(np.mean(difference ** 2)) / full_scale)
            result[f"{key}_max_pct"] = float(100 * np.abs(difference).max() / full_scale)
        else:
            result[f"{key}_rms_pct"] = result[f"{key}_max_pct"] = None
    return result


def inband_error_dbfs(y1, y2, u):
    """In-band power of vref*y[k] - u[k], in dB of a full-scale sine.

    y1, y2 and u hold one cycle more than the codes that combine() forms, at
    the front, so code k carries u[k]. The Hann-weighted mean is taken off
    as an offset. The band holds bins 1 to N/(2 OSR) of the N codes, so a
    256-cycle record has bin 1 alone.
    """
    codes = combine(y1, y2)
    u = np.asarray(u, dtype=float)
    if u.shape != (codes.size + 1,):
        raise ValueError(f"u has shape {u.shape}, need {codes.size + 1} samples")
    if not np.all(np.isfinite(u)):
        raise ValueError("u holds NaN or inf")
    size = codes.size
    bins = size // (2 * OSR)
    if bins < 1:
        raise ValueError(f"{size} codes put no bin inside the band")

    residual = VREF * codes - u[:-1]
    taper = np.hanning(size + 1)[:-1]
    residual = residual - np.sum(taper * residual) / np.sum(taper)
    power = 2 * np.abs(np.fft.rfft(residual * taper)) ** 2 / (size * np.sum(taper ** 2))
    inband = power[1:bins + 1].sum()
    if not inband > 0:
        raise ValueError("the in-band error is exactly zero")
    return float(10 * np.log10(inband / (FULL_SCALE ** 2 / 2)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(name, env, settings):
    """One run in a process of its own, so that its children's CPU is its own."""
    # simulate() takes its maximum steps and its last resort from the module
    mash_chunks.MAX_STEPS = settings["steps"]
    mash_chunks.LAST_STEP = settings["last_step"]
    mash_chunks.LAST_OPTIONS = settings["last_options"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    with open(Path(env["dir"]).parent / f"{name}.log", "w") as log:
        try:
            data, reruns = mash_chunks.simulate(name, WARMUP + RECORD + TAIL, input_lines, env,
                                                log=log, options=settings["options"])
        except (mash_chunks.ChunkError, SpiceDataError, ValueError, OSError) as error:
            return {"error": str(error)}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"data": data, "reruns": reruns, "seconds": time.monotonic() - began, "cpu": cpu}


def figures(results, bench="bench"):
    """The comparison of one bench run's record with the reference's; raises ValueError."""
    tper = mash_chunks.source_period()
    samples = {}
    for name in (bench, "reference"):
        cycles = cycle_samples(results[name]["data"], VDD)
        cycles["u"] = tone(sample_instants(results[name]["data"], cycles["t_end"]), tper)
        samples[name] = cycles

    values = compare(samples[bench], samples["reference"], WARMUP, RECORD)
    window = slice(WARMUP, WARMUP + RECORD)
    extended = slice(WARMUP - 1, WARMUP + RECORD)
    for name, key in ((bench, "bench"), ("reference", "reference")):
        cycles = samples[name]
        values[f"{key}_e1_leak"] = e1_leak(cycles["v1"][window], cycles["y1"][window],
                                           cycles["y2"][window], u=cycles["u"][window],
                                           v2=cycles["v2"][window])
        values[f"{key}_inband_error_dbfs"] = inband_error_dbfs(
            cycles["y1"][extended], cycles["y2"][extended], cycles["u"][extended])
    return values


def verdict(values):
    """Reasons the bench run fails against the reference; empty when it passes."""
    failures = []
    compared = values["compared_cycles"]
    if compared < SHORTEST_COMPARISON:
        failures.append(f"undecided: only {compared} record cycles lie before the first "
                        f"differing bit, fewer than {SHORTEST_COMPARISON}")
    bits = {key: values[f"{key}_differences"] for key in ("y1", "y2", "code")}
    if any(bits.values()):
        failures.append("record cycles differ in " + ", ".join(
            f"{count} {key}" for key, count in bits.items() if count))
    if values["v1_max_pct"] is not None and values["v1_max_pct"] > LIMIT_PCT:
        failures.append(f"V1 differs by up to {values['v1_max_pct']:.4f} % of full scale, "
                        f"more than {LIMIT_PCT} %")
    allowed = MARGIN_SHARE * (E1_LEAK_LIMIT - values["reference_e1_leak"])
    shift = abs(values["bench_e1_leak"] - values["reference_e1_leak"])
    if not allowed > 0:
        failures.append(f"the reference's e1_leak {values['reference_e1_leak']:.4f} leaves "
                        f"no margin to {E1_LEAK_LIMIT}")
    elif shift > allowed:
        failures.append(f"e1_leak moves by {shift:.4f}, more than a tenth of its margin "
                        f"({allowed:.4f})")
    return failures


def report(values, results, bench="bench"):
    """Print one bench run's figures and verdict; returns the exit status."""
    total = WARMUP + RECORD + TAIL
    first = values["first_differing_cycle"]
    difference = values["bench_inband_error_dbfs"] - values["reference_inband_error_dbfs"]
    prefix = "" if bench == "bench" else f"{bench}_"

    def percent(key):
        return "none" if values[key] is None else f"{values[key]:.5f}"

    lines = {
        "record_cycles":               f"{RECORD}",
        "first_differing_cycle":       "none" if first is None else f"{first}",
        "compared_cycles":             f"{values['compared_cycles']}",
        "warmup_differences":          f"{values['warmup_differences']}",
        "v1_rms_difference_pct_fs":    percent("v1_rms_pct"),
        "v1_max_difference_pct_fs":    percent("v1_max_pct"),
        "v2_rms_difference_pct_fs":    percent("v2_rms_pct"),
        "v2_max_difference_pct_fs":    percent("v2_max_pct"),
        "y1_differences":              f"{values['y1_differences']}",
        "y2_differences":              f"{values['y2_differences']}",
        "code_differences":            f"{values['code_differences']}",
        "bench_e1_leak":               f"{values['bench_e1_leak']:.4f}",
        "reference_e1_leak":           f"{values['reference_e1_leak']:.4f}",
        "bench_inband_error_dbfs":     f"{values['bench_inband_error_dbfs']:.2f}",
        "reference_inband_error_dbfs": f"{values['reference_inband_error_dbfs']:.2f}",
        "inband_error_difference_db":  f"{round(difference, 2) + 0.0:.2f}",
    }
    for name in (bench, "reference"):
        key = "bench" if name == bench else name
        lines[f"{key}_minutes"] = f"{results[name]['seconds'] / 60:.1f}"
        lines[f"{key}_cpu_s_per_cycle"] = f"{results[name]['cpu'] / total:.3f}"
        lines[f"{key}_reruns"] = f"{results[name]['reruns']}"
    lines = {prefix + name: value for name, value in lines.items()}
    width = max(len(name) for name in lines)
    for name, value in lines.items():
        print(f"{name:<{width}} = {value}")

    print(f"reltol_check: cycles count from the start of the run, the record is cycles "
          f"{WARMUP} to {WARMUP + RECORD - 1}, and V1 and V2 are compared over the record "
          f"cycles before the first differing bit of the record")
    print(f"reltol_check: {RECORD} cycles put bin 1 alone in the band, so the in-band error "
          f"is a stand-in and not the specification's SNDR, and it cannot resolve 0.5 dB "
          f"once the records have taken different paths")
    failures = verdict(values)
    for failure in failures:
        print(f"reltol_check: {bench} FAILED, {failure}")
    if failures:
        return 1
    print(f"reltol_check: {bench} passes: equal bits and codes, V1 within {LIMIT_PCT} % of "
          f"full scale (largest difference {values['v1_max_pct']:.4f} %) over "
          f"{values['compared_cycles']} record cycles, e1_leak within a tenth of its margin")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="whole modulator at tt with the benches' tolerances and a tight reference")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "reltol_check")
    parser.add_argument("--variant", nargs=3, action="append", default=[],
                        metavar=("NAME", "OPTIONS", "STEPS"),
                        help="a further bench setting against the same reference, its "
                             "maximum steps comma-separated (development only)")
    args = parser.parse_args(argv)
    directory = args.dir.resolve()

    runs = {"reference": REFERENCE, "bench": BENCH}
    for name, options, steps in args.variant:
        if name in runs or not re.fullmatch(r"[a-z0-9_]+", name):
            parser.error(f"variant name '{name}' is taken or not a plain word")
        runs[name] = dict(BENCH, options=options, steps=tuple(steps.split(",")))

    try:
        base = mash_chunks.standalone_environment(directory)
    except mash_chunks.ChunkError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    init = (directory / "unsplit" / ".spiceinit").read_text()
    envs = {}
    for name in runs:
        folder = directory / name
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(init)
        envs[name] = dict(base, dir=str(folder))

    # the reference takes longest, so it starts first and the benches share the other worker
    with ProcessPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, envs[name], settings)
                   for name, settings in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name in runs:
        text = (directory / f"{name}.log").read_text().strip()
        print(f"{name} run: " + text.replace("\n", f"\n{name} run: "))
    for name, result in results.items():
        if "error" in result:
            print(f"reltol_check: the {name} run failed: {result['error']}")
    if "error" in results["reference"]:
        return 1

    status = 0
    for name in runs:
        if name == "reference":
            continue
        if "error" in results[name]:
            status = 1 if name == "bench" else status
            continue
        try:
            values = figures(results, name)
        except ValueError as error:
            print(f"reltol_check: {name} FAILED, no comparison: {error}")
            status = 1 if name == "bench" else status
            continue
        outcome = report(values, results, name)
        if name == "bench":
            status = outcome
    return status


if __name__ == "__main__":
    sys.exit(main())
