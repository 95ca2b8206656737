#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run folder
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
import zipfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mash_samples import cycle_samples  # noqa: E402
from mash_sine import AMPLITUDE, BAND_BINS, RECORD, TONE_BIN, WARMUP  # noqa: E402
from noise_post import read_spectrum  # noqa: E402
from pole_post import SCHEDULES, phase_ends  # noqa: E402

from model.mash import (BAND, FS, FULL_SCALE, OSR, VREF, combine, input_noise,  # noqa: E402
                        simulate, tone_bin)
from model.measure import G1, integrated_power, pole_error_fit, sample_at, sndr_db  # noqa: E402
from model.spice_data import SpiceDataError, read_wrdata  # noqa: E402
from model.sweep import SEED, SweepError, read_csv, read_parameters  # noqa: E402
from model.sweep import plot as plot_sweep  # noqa: E402

LIMITS      = ROOT / "signoff" / "nyala.limits.toml"
SWEEP_CSV   = ROOT / "build" / "sweep" / "sndr_amplitude.csv"
RECORD_KEYS = ("scale", "vod1", "vod2", "ph1", "ph2", "q1", "q2")
MODEL_SIZE  = 2 ** 16
MODEL_SEED  = SEED
PLOTS       = ("spectrum", "pole_fit", "noise_density", "sndr_amplitude")
SOFTWARE    = "doc/plots.py"

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def corners(limits=LIMITS):
    """Corner name -> settings, from the specification's limits."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{limits}: {error}") from None
    result = {entry.get("name"): entry for entry in table.get("corner", [])}
    if not result or None in result:
        raise PlotError(f"{limits}: no named corners")
    return result


def run_folder(run, bench, corner, known):
    """The folder of one bench run at a corner: RUN/spec/BENCH/POINT.

    A point is the corner's name, with conditions such as _temp_85 added.
    The corner's own folder wins, and mismatch samples are never taken.
    """
    if corner not in known:
        raise PlotError(f"corner {corner} is not one of {', '.join(known)}")
    run = Path(run)
    bases = [run / "spec" / bench, run / bench]
    base = next((path for path in bases if path.is_dir()), None)
    if base is None:
        raise PlotError(f"{run}: no results of bench {bench} (no {bases[0]})")
    if (base / corner).is_dir():
        return base / corner

    longer = [other for other in known if other != corner and other.startswith(corner)]
    found = [path for path in sorted(base.iterdir())
             if path.is_dir() and path.name.startswith(corner + "_")
             and "_sample_" not in path.name
             and not any(path.name == other or path.name.startswith(other + "_")
                         for other in longer)]
    if len(found) != 1:
        names = ", ".join(path.name for path in found) or "none"
        raise PlotError(f"{base}: expected one run at {corner}, found {names}")
    return found[0]


def run_file(run, bench, corner, name, known):
    path = run_folder(run, bench, corner, known) / name
    if not path.is_file():
        raise PlotError(f"{path}: file not found; bench {bench} must run at {corner} first")
    return path


def core_netlist(folder):
    """'extracted' or 'schematic': which first-integrator core a pole1 run took.

    Sign-off renames the deck's inner nets xint1.xota.n to xint1.xota_n when
    the core is its extracted netlist, so the deck shows which one ran.
    """
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: file not found")
    text = deck.read_text(errors="replace").lower()
    if "xint1.xota_" in text:
        return "extracted"
    if "xint1.xota." in text:
        return "schematic"
    raise PlotError(f"{deck}: names no node of the core's OTA, so its netlist is unknown")


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum_dbfs(samples, full_scale=FULL_SCALE):
    """Frequencies (Hz) and levels (dBFS per bin) of a record, periodic Hann.

    A coherent sine of peak full_scale reads 0 dBFS in its own bin.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise PlotError("a spectrum needs a vector of at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise PlotError("record contains NaN or inf")
    if not full_scale > 0:
        raise PlotError("full scale must be positive")
    size = samples.size
    window = np.hanning(size + 1)[:-1]
    magnitude = np.abs(np.fft.rfft(samples * window)) / (full_scale * size / 4)
    level = 20 * np.log10(np.maximum(magnitude, 1e-15))
    return np.arange(level.size) * FS / size, level


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    try:
        with np.load(path) as archive:
            record = {name: np.asarray(archive[name], dtype=float) for name in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise PlotError(f"{path}: not a record ({error})") from None
    missing = [name for name in RECORD_KEYS if name not in record]
    if missing:
        raise PlotError(f"{path}: missing {', '.join(missing)}")
    return record


def transistor_output(record, vdd):
    """The combined output (V) over mash_sine's record, one tone period."""
    try:
        samples = cycle_samples(record, vdd)
        codes = combine(samples["y1"], samples["y2"])
    except ValueError as error:
        raise PlotError(f"record: {error}") from None
    if codes.size < WARMUP + RECORD:
        raise PlotError(f"record holds {codes.size} output cycles, need {WARMUP + RECORD}")
    return VREF * codes[WARMUP:WARMUP + RECORD]


def model_output(parameters, amplitude=AMPLITUDE, size=MODEL_SIZE, seed=MODEL_SEED):
    """The model's combined output (V) and tone bin, as model.mash.sndr runs it."""
    cycles = tone_bin(size)
    u = amplitude * np.sin(2 * np.pi * cycles * np.arange(size + 1) / size)
    noise = input_noise(parameters["in_band_noise_v"], size + 1, seed)
    record = simulate(u, parameters["stage1"], parameters["stage2"], noise=noise)
    return VREF * record["y"], cycles


def _finish(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=8, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE})
    plt.close(figure)


def plot_spectrum(path, transistors, model, corner, netlist):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for samples, label, width in ((model, "model", 0.6), (transistors, "transistors", 1.2)):
        freq, level = spectrum_dbfs(samples)
        axes.semilogx(freq[1:], level[1:], linewidth=width,
                      label=f"{label}, {samples.size} cycles, {FS / samples.size:.4g} Hz bins")
    axes.axvline(BAND, color="black", linestyle="--", linewidth=0.8, label="band edge, 4 kHz")
    axes.set_xlim(FS / MODEL_SIZE, FS / 2)
    axes.set_ylim(-160, 10)
    axes.set_title(f"Output spectrum, {20 * np.log10(AMPLITUDE / FULL_SCALE):.0f} dBFS tone "
                   f"at 1 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level per bin (dBFS)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    _finish(figure, path, f"transistors ({netlist}) and model, {corner}, periodic Hann window")


# ----------------------------------------------------------------------------
# Pole fit
# ----------------------------------------------------------------------------

def pole_fit(path, bench="pole1"):
    """Per-cycle output at each swing end, each end's fit against the zero hold's offset."""
    if bench not in SCHEDULES:
        raise PlotError(f"no hold schedule for bench {bench}")
    try:
        data = read_wrdata(path, ["vod", "phase_end"])
        instants = phase_ends(data["scale"], data["phase_end"])
        vod = sample_at(data["scale"], data["vod"], instants)
    except (SpiceDataError, ValueError) as error:
        raise PlotError(str(error)) from None
    schedule = SCHEDULES[bench]
    windows = [schedule["high"], schedule["low"]]
    last = max(stop for _, stop in [schedule["zero"], *windows])
    if len(vod) < last:
        raise PlotError(f"{path}: {len(vod)} integration phases, the holds need {last}")
    segments = [vod[start:stop] for start, stop in windows]
    zero = vod[slice(*schedule["zero"])]
    try:
        fit = pole_error_fit(segments, zero=zero)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None

    offset = fit["offsets"][0]
    result = []
    for (start, stop), segment, eps, stderr in zip(windows, segments, fit["eps_each"],
                                                   fit["eps_stderr_each"]):
        fitted = np.empty(segment.size)
        fitted[0] = segment[0]
        for n in range(1, segment.size):
            fitted[n] = fitted[n - 1] + offset - eps * fitted[n - 1]
        residual = np.diff(segment) - (offset - eps * segment[:-1])
        result.append({"cycles": np.arange(start, stop), "v": segment, "fitted": fitted,
                       "residual": residual, "eps": eps, "eps_stderr": stderr})
    return {"eps": fit["eps"], "eps_stderr": fit["eps_stderr"], "offset": offset,
            "holds": result, "residual_rms": fit["residual_rms"]}


def plot_pole_fit(path, fit, corner, netlist, stage="First"):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                          dpi=DPI, gridspec_kw={"height_ratios": (2, 1)})
    for hold, color in zip(fit["holds"], ("tab:blue", "tab:red")):
        start = hold["v"][0]
        upper.plot(hold["cycles"], 1e6 * (hold["v"] - start), "o", markersize=3, color=color,
                   label=f"held at {hold['v'].mean():+.3f} V, pole error "
                         f"{hold['eps']:.3g} ± {hold['eps_stderr']:.1g}")
        upper.plot(hold["cycles"], 1e6 * (hold["fitted"] - start), "-", linewidth=1,
                   color=color)
        lower.plot(hold["cycles"][1:], 1e6 * hold["residual"], "o-", markersize=3,
                   linewidth=0.8, color=color)
    upper.plot([], [], "-", color="black", linewidth=1,
               label=f"fit against the zero hold's offset of {1e6 * fit['offset']:.3g} µV")
    upper.set_title(f"{stage} integrator output at a held input")
    upper.set_ylabel("V1 - first sample (µV)")
    upper.legend(fontsize=8)
    lower.axhline(0, color="grey", linewidth=0.6)
    lower.set_ylabel("Residual (µV)")
    lower.set_xlabel("Clock cycle")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    _finish(figure, path, f"transistors ({netlist}), {corner}, one sample per cycle at the "
                          "end of the integration phase")


# ----------------------------------------------------------------------------
# Noise density
# ----------------------------------------------------------------------------

def noise_densities(folder):
    """Input-referred densities (V/sqrt(Hz)) of both held states, with their
    in-band rms (V) after sampling."""
    folder = Path(folder)
    states = {}
    try:
        for name, file, gain in (("phase 1", "noise_p1.txt", 1.0),
                                 ("phase 2", "noise_p2.txt", G1)):
            freq, psd = read_spectrum(folder / file)
            psd = psd / gain
            states[name] = {"freq": freq, "psd": psd,
                            "in_band_v": float(np.sqrt(integrated_power(freq, psd) / OSR))}
    except (SpiceDataError, ValueError) as error:
        raise PlotError(str(error)) from None
    return states


def plot_noise(path, states, corner, temperature):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    labels = {"phase 1": "phase 1, held on Cs and Cc", "phase 2": "phase 2, on Cf over g1"}
    for name, state in states.items():
        axes.loglog(state["freq"], 1e9 * state["psd"], linewidth=1.2,
                    label=f"{labels[name]}, {1e6 * state['in_band_v']:.2f} µV in band")
    axes.set_title(f"First integrator input-referred noise density, {temperature:g} °C")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Density (nV/√Hz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    _finish(figure, path, f"schematic, {corner}, .noise of the frozen phases, an estimate")


def temperature_of(folder, corner_settings):
    match = re.search(r"_temp_(-?\d+(?:\.\d+)?)", Path(folder).name)
    if match:
        return float(match.group(1))
    return float(corner_settings["temp"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def make_spectrum(run, corner, known, out):
    record = load_record(run_file(run, "mash_sine", corner, "mash_sine_record.npz", known))
    transistors = transistor_output(record, float(known[corner]["vdd"]))
    try:
        parameters = read_parameters(run_file(run, "model", corner, "model_parameters.json",
                                              known))
    except SweepError as error:
        raise PlotError(str(error)) from None
    model, cycles = model_output(parameters)
    # mash_sine lists no drawn cell, so its core is the schematic with wire loads
    plot_spectrum(out / "spectrum.png", transistors, model, corner, "schematic")
    return (f"transistor SNDR {sndr_db(transistors, TONE_BIN, BAND_BINS):.2f} dB, "
            f"model SNDR {sndr_db(model, cycles, MODEL_SIZE // (2 * OSR)):.2f} dB")


def make_pole_fit(run, corner, known, out):
    path = run_file(run, "pole1", corner, "pole.txt", known)
    fit = pole_fit(path, "pole1")
    plot_pole_fit(out / "pole_fit.png", fit, corner, core_netlist(path.parent))
    return f"pole error {fit['eps']:.4e}, residual {1e6 * fit['residual_rms']:.3g} uV rms"


def make_noise_density(run, corner, known, out):
    path = run_file(run, "noise", corner, "noise_p1.txt", known)
    states = noise_densities(path.parent)
    plot_noise(out / "noise_density.png", states, corner,
               temperature_of(path.parent, known[corner]))
    return ", ".join(f"{name} {1e6 * state['in_band_v']:.2f} uV in band"
                     for name, state in states.items())


def make_sndr_amplitude(sweep_csv, out):
    try:
        amplitudes, results = read_csv(sweep_csv)
    except SweepError as error:
        raise PlotError(str(error)) from None
    plot_sweep(out / "sndr_amplitude.png", amplitudes, results, software=SOFTWARE)
    return f"{len(results)} corners, {len(amplitudes)} amplitudes"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path, help="run folder, e.g. build/signoff/nyala")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sweep", type=Path, default=SWEEP_CSV,
                        help="CSV of model/sweep.py")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", default=",".join(PLOTS),
                        help=f"comma-separated subset of {','.join(PLOTS)}")
    args = parser.parse_args(argv)

    chosen = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--only takes names from {', '.join(PLOTS)}")

    makers = {
        "spectrum":       lambda known: make_spectrum(args.run, args.corner, known, args.out),
        "pole_fit":       lambda known: make_pole_fit(args.run, args.corner, known, args.out),
        "noise_density":  lambda known: make_noise_density(args.run, args.corner, known,
                                                           args.out),
        "sndr_amplitude": lambda known: make_sndr_amplitude(args.sweep, args.out),
    }
    failed = False
    try:
        known = corners()
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not args.run.is_dir() and chosen != ["sndr_amplitude"]:
        print(f"error: {args.run}: run folder not found", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        try:
            print(f"{name}.png: {makers[name](known)}")
        except PlotError as error:
            print(f"error: {name}.png not written: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
