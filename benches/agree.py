#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree.py  first integrator, model against transistors
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import mash_chunks  # noqa: E402
from mash_samples import SAMPLE_BEFORE_EDGE, START_UP  # noqa: E402
from model.mash import FULL_SCALE, IDEAL_STAGE1, VREF, Integrator, stage1_replay  # noqa: E402
from model.measure import edges, sample_at  # noqa: E402
from model.spice_data import SpiceDataError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# stage 1 follows its ideal steps from the first cycle on (mash_dc's warm-up)
WARMUP = 8
RECORD = 256
# periods after the record for the last cycle's decision and DAC phase
TAIL = 2

TONE_PERIODS = 1024        # clock periods per tone period: fs/1024
AMPLITUDE    = 0.25        # differential peak, -6 dBFS of 0.5 V

# the input source is ideal, so its recorded value must follow the formula
TONE_TOLERANCE = 1e-6

NETLISTS = (
    ROOT / "build" / "nyala_int1_core.sp",
    ROOT / "netlist" / "nyala_int2.sp",
)
SOURCES = ROOT / "benches" / "agree_sources.inc"
MEASURED = {
    "vod1": ("v(v1p)", "v(v1n)", 1.0),
    "ph1":  ("v(p1)", None, 1.0),
    "ph2":  ("v(p2)", None, 1.0),
    "q1":   ("v(y1)", None, 1.0),
    "vid":  ("v(vid)", None, 1.0),
}


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def tone_value(t, tper):
    """The differential input: AMPLITUDE*sin(2 pi f t) from t = 0."""
    return AMPLITUDE * np.sin(2 * np.pi * np.asarray(t, dtype=float) / (TONE_PERIODS * tper))


def tone_source(start_periods):
    """The vid source of a chunk starting at start_periods, in the tone's phase there."""
    cycles = start_periods / TONE_PERIODS
    phase_deg = 360.0 * (cycles - int(cycles))
    return (f"vid vid 0 sin(0 {AMPLITUDE} {{1/({TONE_PERIODS}*tper)}} 0 0 "
            f"{mash_chunks.number(phase_deg)})")


def input_lines(start_periods):
    return mash_chunks.input_network(tone_source(start_periods))


# ----------------------------------------------------------------------------
# Per-cycle samples
# ----------------------------------------------------------------------------

def stage1_samples(data, vdd, tper):
    """V1, its decision and the next input sample of every whole clock cycle.

    Cycle n ends with the phase 2 that settles v1[n], read 2 ns before that
    phase ends. y1[n] is read at the end of the next phase 1, as stage 2
    reads it, and once more at the end of the phase 2 after it, where int1's
    DAC uses it (y1_dac). u[n] is the input at the falling edge of p1 in
    between, because the charge on Cs is fixed when p1 opens its switch to
    vcmx, before p1d opens the input switches. cycle[n] counts clock
    periods from t = 0, and the phase 2 of cycle k ends just before
    (k + 1) tper.
    """
    for name in ("scale", "vod1", "ph1", "ph2", "q1", "vid"):
        if name not in data:
            raise ValueError(f"the record has no column {name}")
    t = data["scale"]
    threshold = 0.5 * vdd
    end2 = edges(t, data["ph2"], threshold, falling=True, after=START_UP)
    end1 = edges(t, data["ph1"], threshold, falling=True, after=START_UP)

    stops, stops1, stops2 = [], [], []
    for stop in end2:
        later1 = end1[end1 > stop]
        if len(later1) == 0:
            break
        later2 = end2[end2 > later1[0]]
        if len(later2) == 0:
            break
        stops.append(stop)
        stops1.append(later1[0])
        stops2.append(later2[0])
    if len(stops) < 2:
        raise ValueError(f"{len(stops)} whole clock cycles in the record")
    stops, stops1, stops2 = (np.asarray(values) for values in (stops, stops1, stops2))

    cycle = np.rint(stops / tper).astype(int) - 1
    offset = stops - (cycle + 1) * tper
    if np.any(np.abs(offset) > 0.1 * tper) or np.any(np.diff(cycle) != 1):
        worst = int(np.argmax(np.abs(offset)))
        raise ValueError(f"phase 2 edges are not one per clock period (one ends "
                         f"{offset[worst] * 1e9:.1f} ns from its period's end)")
    gap = (stops1 - stops) / tper
    if np.any((gap < 0.3) | (gap > 0.7)) or np.any((stops2 - stops1) / tper > 0.7):
        raise ValueError("phase 1 does not end half a period after each phase 2")

    y1 = sample_at(t, data["q1"], stops1 - SAMPLE_BEFORE_EDGE)
    y1_dac = sample_at(t, data["q1"], stops2 - SAMPLE_BEFORE_EDGE)
    for name, bits in (("y1", y1), ("y1 at the end of phase 2", y1_dac)):
        middle = np.abs(bits - threshold) < 0.3 * vdd
        if np.any(middle):
            raise ValueError(f"{name} is between the rails in {middle.sum()} cycles")
    return {
        "cycle": cycle,
        "v1": sample_at(t, data["vod1"], stops - SAMPLE_BEFORE_EDGE),
        "y1": np.where(y1 > threshold, 1, -1),
        "y1_dac": np.where(y1_dac > threshold, 1, -1),
        "u": sample_at(t, data["vid"], stops1),
        "t_sample": stops1,
    }


def record_window(samples, start, count):
    """The samples of cycles start..start+count-1; raises ValueError if any is missing."""
    cycle = samples["cycle"]
    first = np.nonzero(cycle == start)[0]
    if len(first) == 0 or first[0] + count > len(cycle):
        last = int(cycle[-1]) if len(cycle) else None
        raise ValueError(f"the record needs cycles {start} to {start + count - 1}, "
                         f"its last whole cycle is {last}")
    window = slice(int(first[0]), int(first[0]) + count)
    if not np.array_equal(cycle[window], np.arange(start, start + count)):
        raise ValueError("the record skips a cycle")
    return {name: values[window] for name, values in samples.items()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _record(u, y1, v1):
    u, y1, v1 = (np.asarray(values, dtype=float) for values in (u, y1, v1))
    for name, values in (("u", u), ("y1", y1), ("v1", v1)):
        if values.ndim != 1 or values.size < 4:
            raise ValueError(f"{name} must be a vector of at least 4 cycles")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} contains NaN or inf")
    if not u.size == y1.size == v1.size:
        raise ValueError(f"u, y1 and v1 have {u.size}, {y1.size} and {v1.size} cycles")
    if not np.all(np.isin(y1, (-1, 1))):
        raise ValueError("y1 must hold only +1 and -1")
    return u, y1.astype(int), v1


def error_pct_fs(v1, v1_model):
    """rms(v1 - v1_model) in % of the modulator's full scale."""
    v1 = np.asarray(v1, dtype=float)
    v1_model = np.asarray(v1_model, dtype=float)
    if v1.shape != v1_model.shape or v1.ndim != 1 or v1.size < 2:
        raise ValueError(f"v1 has shape {v1.shape}, the model {v1_model.shape}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v1_model))):
        raise ValueError("v1 or the model contains NaN or inf")
    return 100 * float(np.sqrt(np.mean((v1 - v1_model) ** 2))) / FULL_SCALE


def agreement(u, y1, v1, stage1, vref=VREF):
    """Stage 1 replayed on the record's own decisions and input.

    Returns the figure, the figure with the decisions and input of the
    cycle before paired with each V1 (an edge read one strobe early), and
    the replayed V1.
    """
    u, y1, v1 = _record(u, y1, v1)
    v1_model = stage1_replay(u, y1, v1[0], stage1, vref)
    early = stage1_replay(u[:-1], y1[:-1], v1[1], stage1, vref)
    return {
        "error": error_pct_fs(v1, v1_model),
        "shifted": error_pct_fs(v1[1:], early),
        "v1_model": v1_model,
    }


def fit_stage1(u, y1, v1, g, vref=VREF):
    """Least-squares fit of v1[n+1] - v1[n] = -eps*v1[n] + b*step[n] + c.

    step[n] = u[n] - vref*y1[n]. Returns the pole error eps, the gain
    error b/g - 1 and the input-referred offset c/b in V.
    """
    u, y1, v1 = _record(u, y1, v1)
    step = u - vref * y1
    change = np.diff(v1)
    basis = np.column_stack([v1[:-1], step[:-1], np.ones(change.size)])
    (slope, gain, constant), _, rank, _ = np.linalg.lstsq(basis, change, rcond=None)
    if rank < 3:
        raise ValueError("the record does not tell pole, gain and offset apart")
    return {"pole_error": -slope, "gain_error": gain / g - 1, "offset": constant / gain}


def effective_pole_error(stage1, v1):
    """The model's pole error, averaged over the record's V1 when it is a table."""
    return float(np.mean([stage1.epsilon(value) for value in v1]))


def figures(window, stage1, ideal=False):
    """Figures of the record window; raises ValueError."""
    u, y1, v1 = window["u"], window["y1"], window["v1"]
    mismatches = int(np.count_nonzero(y1 != window["y1_dac"]))
    if mismatches:
        raise ValueError(f"y1 changed between the end of phase 1 and the end of the "
                         f"following phase 2 in {mismatches} record cycles, so int1's "
                         f"DAC used another bit than the recorded one")
    result = agreement(u, y1, v1, stage1)

    # The model's integrator has no offset term, so the fitted offset is
    # replayed as part of the input.
    fit = fit_stage1(u, y1, v1, stage1.g)
    fitted = Integrator(stage1.g, pole_error=fit["pole_error"], gain_error=fit["gain_error"])
    fitted_error = error_pct_fs(v1, stage1_replay(u + fit["offset"], y1, v1[0], fitted))

    name = "int1_error_ideal_pct_fs" if ideal else "int1_error_pct_fs"
    return {
        name: f"{result['error']:.4f}",
        "int1_error_shifted_pct_fs": f"{result['shifted']:.3f}",
        "int1_error_fitted_pct_fs": f"{fitted_error:.4f}",
        "model_pole_error": f"{effective_pole_error(stage1, v1):.3e}",
        "model_gain_error": f"{stage1.gain_error:.3e}",
        "model_settling": f"{stage1.settling:.3e}",
        "fitted_pole_error": f"{fit['pole_error']:.3e}",
        "fitted_gain_error": f"{fit['gain_error']:.3e}",
        "fitted_offset_uv": f"{1e6 * fit['offset']:.2f}",
        "v1_peak_v": f"{np.abs(v1).max():.4f}",
        "u_peak_v": f"{np.abs(u).max():.4f}",
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def children_cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description="agree command bench")
    parser.add_argument("--cycles", type=int, default=RECORD,
                        help="record cycles (development only)")
    parser.add_argument("--ideal", action="store_true",
                        help="replay the ideal stage 1 instead of the block runs' "
                             "(development only)")
    args = parser.parse_args(argv)
    if args.cycles < 4:
        parser.error("--cycles must be at least 4")

    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise mash_chunks.ChunkError("SIGNOFF_VDD is not set")
        env = dict(mash_chunks.environment(), corner=os.environ.get("SIGNOFF_CORNER", ""))

        # the block runs come first, so that a broken one costs no transient
        if args.ideal:
            print("note: --ideal replays the ideal stage 1 of the model, not this "
                  "corner's block runs, and prints int1_error_ideal_pct_fs",
                  file=sys.stderr)
            stage1 = IDEAL_STAGE1
        else:
            try:
                import model_blocks as blocks
            except ImportError as error:
                raise mash_chunks.ChunkError(f"no block runs for the model: {error}") from None
            try:
                stage1 = blocks.block_parameters(env, with_noise=False, with_int2=False)["stage1"]
            except blocks.BlockError as error:
                raise mash_chunks.ChunkError(f"block runs: {error}") from None
            if not isinstance(stage1, Integrator):
                raise ValueError(f"the block runs gave {type(stage1).__name__} for stage 1")

        cpu = children_cpu_seconds()
        total = WARMUP + args.cycles + TAIL
        data, reruns = mash_chunks.simulate("agree", total, input_lines, env,
                                            netlists=NETLISTS, sources=SOURCES,
                                            measured=MEASURED)
        cpu = children_cpu_seconds() - cpu
        tper = mash_chunks.source_period(SOURCES)
        samples = stage1_samples(data, vdd, tper)
        window = record_window(samples, WARMUP, args.cycles)
        drift = np.abs(window["u"] - tone_value(window["t_sample"], tper)).max()
        if drift > TONE_TOLERANCE:
            raise ValueError(f"the recorded input leaves the tone by {drift * 1e6:.1f} uV")
        values = figures(window, stage1, args.ideal)
    except (mash_chunks.ChunkError, SpiceDataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.cycles != RECORD:
        print(f"note: {args.cycles} record cycles instead of {RECORD}", file=sys.stderr)
    print(f"note: ngspice used {cpu:.0f} s of CPU, {cpu / total:.2f} s per clock period",
          file=sys.stderr)
    values["chunk_reruns"] = str(reruns)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
