#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py  Loop margins and operating-point checks
# ----------------------------------------------------------------------------

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import edges, loop_gain_from_middlebrook, phase_margin, sample_at
from model.spice_data import SpiceDataError, read_wrdata

PERIOD         = 976.5625e-9
TRANSIENT_FILE = "tran.txt"
STEP_FILE      = "step.txt"
STEP_START     = 100e-9
STEP_STOP      = 700e-9
SAMPLE_LEAD    = 5e-9
PLATEAU_MAX_HZ = 1e5

VOCM_TOLERANCE = 5e-3
SAT_MARGIN_MIN = 0.0
DRIFT_MAX      = 200e-6

State = namedtuple("State", "name integrator phase suffix role")
STATES = (
    State("int1", "int1", "p2", "1", "integrate"),
    State("int1_predict", "int1", "p1", "1_predict", "predict"),
    State("int2", "int2", "p1", "2", "integrate"),
    State("int2_predict", "int2", "p2", "2_predict", "predict"),
)

# Capacitors that get a charged-capacitor model in the frozen phase. Together
# they tie every floating node to the outputs without fixing the common level,
# so the CMFB loop still sets the output common mode at DC.
OTA_BATTERIES = ("xc1", "xc2")
INTEGRATOR_BATTERIES = {
    "integrate": ("xcfp", "xcfn", "xccp", "xccn"),
    "predict":   ("xcfp", "xcfn", "xcf2p", "xcf2n"),
}

# transient vector of each net, per integrator
INTEGRATOR_NETS = ("ap", "an", "bp", "bn", "ccp", "ccn", "cf2p", "cf2n")
NODES = {
    integrator: {"outp": f"o{digit}p", "outn": f"o{digit}n",
                 "cmfb": f"x{integrator}.xota.cmfb", "strobe": f"s{digit}",
                 **{net: f"x{integrator}.{net}" for net in INTEGRATOR_NETS}}
    for integrator, digit in (("int1", "1"), ("int2", "2"))
}
TRANSIENT_NODES = ["p1", "p2"] + [node for integrator in ("int1", "int2")
                                  for node in NODES[integrator].values()]


class BenchDataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transient operating point
# ----------------------------------------------------------------------------

def read_transient(path):
    try:
        return read_wrdata(path, [f"v({node})" for node in TRANSIENT_NODES])
    except SpiceDataError as error:
        raise BenchDataError(str(error)) from None


def operating_points(path, vdd, period):
    """Node voltages of each state shortly before its phase last ends.

    Each point also holds the output common-mode drift over the cycle before,
    which must be small for the transient to count as settled.
    """
    data = read_transient(path)
    time = data["scale"]
    points = {}
    for state in STATES:
        try:
            falls = edges(time, data[f"v({state.phase})"], vdd / 2, falling=True)
        except ValueError as error:
            raise BenchDataError(f"{state.phase}: {error}") from None
        if falls.size < 2:
            raise BenchDataError(f"{state.phase} ends fewer than twice in the transient")
        instant = falls[-1] - SAMPLE_LEAD
        point = {"vdd": vdd, "time": instant}
        for key, node in NODES[state.integrator].items():
            point[key] = sample_at(time, data[f"v({node})"], instant)
        names = NODES[state.integrator]
        earlier = [sample_at(time, data[f"v({names[key]})"], instant - period)
                   for key in ("outp", "outn")]
        point["drift"] = abs(point["outp"] + point["outn"] - sum(earlier)) / 2
        points[state.name] = point
    return points


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def combined_loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from a voltage and a current injection.

    Each ratio is -return/forward of its own run. Voltage injection alone
    reads high where the driving side's impedance is not small against the
    gate's, which is the case at the CMFB node.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise BenchDataError("voltage and current ratios differ in length")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise BenchDataError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def read_injection(path):
    """Frequency and the ratio -return/forward of one injection run."""
    try:
        data = read_wrdata(path, ["fwd_re", "fwd_im", "ret_re", "ret_im"])
        forward = data["fwd_re"] + 1j * data["fwd_im"]
        back = data["ret_re"] + 1j * data["ret_im"]
        return data["scale"], loop_gain_from_middlebrook(forward, back)
    except (SpiceDataError, ValueError) as error:
        raise BenchDataError(f"{path}: {error}") from None


def loop_figures(freq, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and plateau gain (dB).

    The margin is read from the largest |T| below PLATEAU_MAX_HZ upwards.
    Below that plateau, gate and junction leakage of tens of pA shunts the
    capacitive feedback of a frozen phase, so |T| falls again towards 1 Hz
    and its angle there says nothing about settling within a phase.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    band = np.nonzero(freq <= PLATEAU_MAX_HZ)[0]
    if band.size == 0:
        raise BenchDataError(f"sweep starts above {PLATEAU_MAX_HZ:g} Hz")
    start = band[np.argmax(np.abs(gain[band]))]
    try:
        margin, unity = phase_margin(freq[start:], gain[start:])
    except ValueError as error:
        raise BenchDataError(str(error)) from None
    return margin, unity, float(20 * np.log10(abs(gain[start])))


def loop_gain(directory, state, loop):
    freq_v, tv = read_injection(directory / f"{state.name}_{loop}_v.txt")
    freq_i, ti = read_injection(directory / f"{state.name}_{loop}_i.txt")
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
        raise BenchDataError(f"{state.name} {loop}: injection sweeps differ")
    if freq_v.size < 2 or np.log10(freq_v[-1] / freq_v[0]) * 50 > freq_v.size:
        raise BenchDataError(f"{state.name} {loop}: fewer than 50 points per decade")
    return freq_v, combined_loop_gain(tv, ti)


# ----------------------------------------------------------------------------
# Operating-point checks
# ----------------------------------------------------------------------------

# printed values, device parameters (@n.x.xm1.n[vds]) included
PRINTED = re.compile(r"^\s*([@A-Za-z_][^\s=]*)\s*=\s*"
                     r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_printed(path):
    """The `name = number` lines of an ngspice log as a dict."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: log not found")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BenchDataError(f"{path}: no printed values")
    return values


def saturation_margins(figures):
    """Vds - Vdsat of every device printed as @...[vds] and @...[vdss]."""
    margins = {}
    for key, value in figures.items():
        if key.endswith("[vds]"):
            device = key[:-len("[vds]")]
            if device + "[vdss]" not in figures:
                raise BenchDataError(f"{device}: vds printed without vdss")
            margins[device] = value - figures[device + "[vdss]"]
    if not margins:
        raise BenchDataError("no device operating points in the log")
    return margins


def smallest(values):
    """Name and value of the smallest entry."""
    if not values:
        raise BenchDataError("nothing to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def largest(values):
    if not values:
        raise BenchDataError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def op_check(figures, point, batteries):
    """Output common-mode error of the .op against the transient (V), the
    device with the smallest saturation margin and that margin (V), and the
    largest current in a charged-capacitor model (A)."""
    try:
        vocm = (figures["v(outp)"] + figures["v(outn)"]) / 2
    except KeyError as error:
        raise BenchDataError(f"operating point lacks {error}") from None
    currents = {key: abs(value) for key, value in figures.items()
                if ".lbat_" in key and key.endswith("#branch")}
    if len(currents) != batteries:
        raise BenchDataError(
            f"{len(currents)} charged-capacitor currents printed, expected {batteries}")
    error = abs(vocm - (point["outp"] + point["outn"]) / 2)
    device, margin = smallest(saturation_margins(figures))
    return error, device, margin, largest(currents)[1]


# ----------------------------------------------------------------------------
# Step cross-check
# ----------------------------------------------------------------------------

def overshoot_from_margin(margin_deg):
    """Step overshoot (%) of the closed loop of a two-pole loop gain with
    this phase margin."""
    if not 0 < margin_deg < 90:
        return 0.0 if margin_deg >= 90 else 100.0
    target = np.radians(margin_deg)
    low, high = 0.0, 10.0
    for _ in range(100):
        zeta = (low + high) / 2
        margin = np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
        low, high = (zeta, high) if margin < target else (low, zeta)
    zeta = (low + high) / 2
    if zeta >= 1:
        return 0.0
    return float(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)))


def step_overshoot(time, value, start):
    """Overshoot (%) of a step response beyond its final value.

    The level before `start` is the initial value and the last fifth of the
    record, which must be settled to 1% of the step, gives the final value.
    A feedthrough spike against the step direction does not count.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 10:
        raise BenchDataError("step record too short")
    before = time < start
    tail = time >= time[-1] - 0.2 * (time[-1] - start)
    if not np.any(before) or not np.any(tail):
        raise BenchDataError("step record does not span the step")
    initial = value[before][-1]
    final = np.mean(value[tail])
    step = final - initial
    if abs(step) < 1e-6:
        raise BenchDataError("step record shows no step")
    if np.ptp(value[tail]) > 0.01 * abs(step):
        raise BenchDataError("step response has not settled by the end of the record")
    excess = (value[time >= start] - final) * np.sign(step)
    return float(100 * max(0.0, excess.max()) / abs(step))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(directory, vdd, period):
    """Print every figure; 0 when the operating points hold, 1 otherwise."""
    directory = Path(directory)
    try:
        points = operating_points(directory / TRANSIENT_FILE, vdd, period)
        figures = {}
        problems = []
        margins = {}
        for state in STATES:
            point = points[state.name]
            logged = read_printed(directory / f"{state.name}.log")
            count = len(OTA_BATTERIES) + len(INTEGRATOR_BATTERIES[state.role])
            error, device, margin, current = op_check(logged, point, count)
            figures[f"vocm_error{state.suffix}_mv"] = 1e3 * error
            figures[f"sat_margin{state.suffix}_mv"] = 1e3 * margin
            figures[f"battery_current{state.suffix}_pa"] = 1e12 * current
            figures[f"tran_drift{state.suffix}_uv"] = 1e6 * point["drift"]
            margins[f"{state.name} {device}"] = margin
            if error > VOCM_TOLERANCE:
                problems.append(f"{state.name}: .op output common mode is "
                                f"{1e3 * error:.2f} mV from the transient's")
            if margin <= SAT_MARGIN_MIN:
                problems.append(f"{state.name}: {device} out of saturation by "
                                f"{-1e3 * margin:.1f} mV")
            if point["drift"] > DRIFT_MAX:
                problems.append(f"{state.name}: transient output common mode still moves "
                                f"{1e6 * point['drift']:.0f} uV per cycle")

            for loop in ("dm", "cm"):
                freq, gain = loop_gain(directory, state, loop)
                margin_deg, unity, low_end = loop_figures(freq, gain)
                figures[f"pm_{loop}{state.suffix}_deg"] = margin_deg
                figures[f"fu_{loop}{state.suffix}_mhz"] = unity / 1e6
                figures[f"loop_gain_{loop}{state.suffix}_db"] = low_end

        worst, value = smallest(margins)
        figures["sat_margin_min_mv"] = 1e3 * value

        try:
            step = read_wrdata(directory / STEP_FILE, ["vod"])
        except SpiceDataError as error:
            raise BenchDataError(str(error)) from None
        figures["step_overshoot_pct"] = step_overshoot(step["scale"], step["vod"], STEP_START)
        figures["step_overshoot_predict_pct"] = overshoot_from_margin(figures["pm_dm1_deg"])
    except BenchDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"smallest saturation margin: {worst}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(report(os.environ.get("SIGNOFF_DIR", "."),
                    float(os.environ.get("SIGNOFF_VDD", "1.2")), PERIOD))
