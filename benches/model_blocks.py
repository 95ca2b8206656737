# ----------------------------------------------------------------------------
# model_blocks.py  block runs that set the model's parameters
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from mash_chunks import joined_lines, run_ngspice  # noqa: E402
from model import cds, mash  # noqa: E402
from model.measure import settling_error_pct  # noqa: E402
from model.measure import phase_ends, sample_at  # noqa: E402
from model.spice_data import SpiceDataError, read_wrdata  # noqa: E402
from noise_post import noise_budget, read_op_check, read_spectrum, CM_ERROR_MAX  # noqa: E402
from settle_post import figures as settle_figures, settle_record  # noqa: E402

DECKS = {
    "ota_gain": ROOT / "benches" / "ota_gain.sp",
    "settle":   ROOT / "benches" / "settle.sp",
    "settle2":  ROOT / "benches" / "settle2.sp",
    "noise":    ROOT / "benches" / "noise.sp",
}
WIRES_INT1 = ROOT / "netlist" / "nyala_int1_core_wires.inc"
WIRES_INT2 = ROOT / "netlist" / "nyala_int2.sp"

# the swing over which the gain table must reach, differential
LEVEL_REACH = 0.35

# settle2's segments: V1 alone, then V1 with y2 flipped
SETTLE2_CYCLES = (1, 4, 7)      # zero input, V1 segment, V1 and y2 segment
SETTLE2_V1 = (0.1, 0.25)


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined_subckts(text):
    return {name.lower() for name in _SUBCKT.findall(text)}


_IC_NODE = re.compile(r"v\(([\w.]+)\)", re.IGNORECASE)


def extracted_ic(line, netlist_text, others=()):
    """An .ic line with inner nets of a drawn cell under their extracted names.

    The extraction flattens the cell, so the net cmfb of its OTA instance
    xota becomes xota_cmfb: v(xint1.xota.cmfb) is then v(xint1.xota_cmfb).
    Nets of the instances in others, cells that the netlist does not hold,
    keep their names.
    """
    def rename(match):
        parts = match.group(1).split(".")
        if len(parts) < 3:
            return match.group(0)
        if parts[0].lower() in others:
            return match.group(0)
        flat = "_".join(parts[1:])
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist_text):
            return f"v({parts[0]}.{flat})"
        return match.group(0)
    return _IC_NODE.sub(rename, line)


_INNER_NODE = re.compile(r"(?<![\w.=(])(x\w+)\.((?:\w+\.)+\w+)(?![\w.(])", re.IGNORECASE)


def extracted_nodes(line, netlist_text, others):
    """An element line with inner nets of a drawn cell under their extracted names."""
    def rename(match):
        if match.group(1).lower() in others:
            return match.group(0)
        flat = match.group(2).replace(".", "_")
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist_text):
            return f"{match.group(1)}.{flat}"
        return match.group(0)
    return _INNER_NODE.sub(rename, extracted_ic(line, netlist_text, others))


def compose(body, header, netlist, root=ROOT):
    """A bench deck with sign-off's header and cell netlist.

    Every .include of the bench that only defines subcircuits which the cell
    netlist already holds is left out, because sign-off's netlist (with the
    drawn core extracted) must stand, and the inner nets named by .ic and
    element lines follow that netlist.
    """
    netlist_text = Path(netlist).read_text(errors="replace")
    defined = defined_subckts(netlist_text)
    lines = body.splitlines()
    if not lines:
        raise BlockError("empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    others = set()
    for line in joined_lines("\n".join(lines[1:])):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() not in defined:
            others.add(words[0].lower())
    in_ic = False
    for line in lines[1:]:
        stripped = line.lstrip().lower()
        in_ic = stripped.startswith(".ic") or (in_ic and stripped.startswith("+"))
        if in_ic:
            line = extracted_ic(line, netlist_text, others)
        elif stripped[:1].isalpha() or stripped.startswith("+"):
            line = extracted_nodes(line, netlist_text, others)
        match = _INCLUDE.match(line)
        if match:
            path = Path(match.group(1).replace("$ROOT", str(root)))
            if not path.is_file():
                raise BlockError(f"deck includes {path}, which does not exist")
            own = defined_subckts(path.read_text(errors="replace"))
            if own and own <= defined:
                out.append(f"* {line.strip()} is in the cell netlist")
                continue
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def run_deck(name, env, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(DECKS[name].read_text(), env["header"], env["netlist"]))
    reason = run_ngspice(deck)
    if reason is not None:
        raise BlockError(f"{name}: {reason} (see {deck.with_suffix('.log')})")
    return folder


# ----------------------------------------------------------------------------
# Figures of each run
# ----------------------------------------------------------------------------

def gain_table(up, down, reach=LEVEL_REACH):
    """Levels |v_od| and the incremental gain -dv_od/dv_id in V/V.

    up and down are the two sweeps from the balanced point. The worse of the
    two sides is kept at each level.
    """
    tables = []
    for name, data in (("up", up), ("down", down)):
        vod, vid = np.asarray(data["vod"]), np.asarray(data["vid"])
        if vod.size < 5:
            raise BlockError(f"{name} sweep has {vod.size} points")
        if abs(vod[-1]) < reach:
            raise BlockError(f"{name} sweep stops at {vod[-1]:.3f} V, short of "
                             f"+-{reach:g} V")
        gain = -np.gradient(vod, vid)
        order = np.argsort(np.abs(vod))
        tables.append((np.abs(vod)[order], gain[order]))
    levels = np.linspace(0.0, reach, 15)
    gains = np.minimum(*(np.interp(levels, level, gain) for level, gain in tables))
    if not np.all(gains > 1):
        raise BlockError(f"OTA gain below 1 V/V ({gains.min():.3g}) inside +-{reach:g} V")
    return levels, gains


def wire_load(path, node):
    """A node's cparasitic load in farads from a netlist of wire loads."""
    pattern = re.compile(rf"^\s*x\S+\s+{re.escape(node)}\s+\S+\s+cparasitic\s+c\s*=\s*"
                         r"([\d.]+)f\b", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(Path(path).read_text(errors="replace"))
    if not found:
        raise BlockError(f"{path}: no wire load on node {node}")
    return float(found[0]) * 1e-15


def ota_gain(env, folder):
    run_deck("ota_gain", env, folder)
    up = read_wrdata(folder / "ota_gain_up.txt", ["vod", "vid"])
    down = read_wrdata(folder / "ota_gain_down.txt", ["vod", "vid"])
    levels, gains = gain_table(up, down)
    text = (folder / "ota_gain_op.txt").read_text().split()
    if len(text) != 2 or text[0] != "cgg_input_f":
        raise BlockError(f"{folder / 'ota_gain_op.txt'}: unreadable")
    return levels, gains, float(text[1])


def settling(env, folder):
    """Settling error (share of the step) and gain (V/V) of int1's settle run."""
    run_deck("settle", env, folder)
    try:
        values = settle_figures(settle_record(folder / "settle.txt"))
    except ValueError as error:
        raise BlockError(f"settle: {error}") from None
    return 1e-2 * values["settling_error_pct"], values["gain_v_per_v"]


def int2_gains(path):
    """Gains (V/V) of int2's V1 path and y2 path from a settle2 record.

    Each segment's middle cycle is read against the zero-input cycle. The V1
    path is the one that the predictor covers, the DAC paths are not.
    """
    data = read_wrdata(path, ["vod", "phase_end"])
    instants = phase_ends(data["scale"], data["phase_end"])
    last = SETTLE2_CYCLES[-1]
    if len(instants) < last + 1:
        raise BlockError(f"{path}: {len(instants)} integration phases, need {last + 1}")
    steps = np.diff(sample_at(data["scale"], data["vod"], instants[:last + 1]))
    rest, v1_only, v1_and_y2 = (steps[cycle - 1] for cycle in SETTLE2_CYCLES)
    v1_gain = -(v1_only - rest) / SETTLE2_V1[0]
    y2_gain = (v1_and_y2 - rest) + v1_gain * SETTLE2_V1[1]
    # The bounds catch a swapped sign or a factor of two in the record, as
    # settle_post's do for int1, and admit the large gain errors of an OTA
    # whose gain has collapsed, which the model must then turn into its SNDR.
    if not (0.3 < v1_gain < 0.75 and 0.1 < y2_gain < 0.25):
        raise BlockError(f"{path}: int2 gains {v1_gain:.4g} (V1) and {y2_gain:.4g} (y2) "
                         "are not near 1/2 and 1/6")
    return v1_gain, y2_gain


def noise(env, folder):
    run_deck("noise", env, folder)
    errors = read_op_check(folder / "op_check.txt")
    worst = max(abs(value) for value in errors.values())
    if worst > CM_ERROR_MAX:
        raise BlockError(f"noise: .op output common mode {worst:.3g} mV from the "
                         f"transient's, above {CM_ERROR_MAX:g} mV")
    budget = noise_budget(read_spectrum(folder / "noise_p1.txt"),
                          read_spectrum(folder / "noise_p2.txt"),
                          read_spectrum(folder / "noise_ota.txt"))
    return 1e-6 * budget["in_band_noise_uv"]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def stage(network, g, gain, levels, gains, settling_error):
    """Integrator of the model: its measured gain, and the pole error of the
    charge equations at every level of the OTA's gain."""
    pole_errors = tuple(float(cds.pole_and_gain(network, value)[0]) for value in gains)
    return mash.Integrator(g=g, pole_error=pole_errors[0], gain_error=float(gain / g - 1),
                           settling=float(settling_error),
                           levels=tuple(float(v) for v in levels), pole_errors=pole_errors)


def capacitors(env):
    """Both integrators' capacitors: int1 from sign-off's netlist, int2 from its own."""
    try:
        area, perimeter = cds.cmim_constants(Path(env["header"]).read_text(errors="replace"))
        int1 = cds.netlist_capacitors(Path(env["netlist"]).read_text(errors="replace"),
                                      cds.INT1_CELLS, cds.INT1_PLATES, area, perimeter,
                                      source=str(env["netlist"]))
        int2 = cds.netlist_capacitors(WIRES_INT2.read_text(errors="replace"),
                                      cds.INT2_CELLS, cds.INT2_PLATES, area, perimeter,
                                      source=str(WIRES_INT2))
    except (OSError, ValueError) as error:
        raise BlockError(f"capacitors: {error}") from None
    return int1, int2


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"]}


def block_parameters(env=None, with_noise=True, with_int2=True):
    """Run the block benches at this corner and return the model's inputs.

    Writes model_parameters.json into the run folder. Without noise the
    .noise run is left out and the in-band noise is None. Without int2 its
    step run is left out and stage 2 is None.
    """
    env = env or environment()
    corner = env.get("corner") or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlockError("the corner is unknown: SIGNOFF_CORNER is not set")
    directory = Path(env["dir"])
    caps1, caps2 = capacitors(env)
    levels, gains, cgg = ota_gain(env, directory / "ota_gain")
    settling_error, gain1 = settling(env, directory / "settle")
    if with_int2:
        folder = run_deck("settle2", env, directory / "settle2")
        v1_gain, y2_gain = int2_gains(folder / "settle2.txt")
    in_band = noise(env, directory / "noise") if with_noise else None

    int1 = cds.int1_network(caps1, c_a=cgg + wire_load(WIRES_INT1, "ap"),
                            c_b=wire_load(WIRES_INT1, "bp"))
    stage1 = stage(int1, mash.G1, gain1, levels, gains, settling_error)
    result = {"stage1": stage1, "stage2": None, "e1_gain_error": None,
              "in_band_noise_v": in_band,
              "ota_gain_db": float(20 * np.log10(gains.min())),
              "ota_gain_mid_db": float(20 * np.log10(gains[0])),
              "node_a_f": int1.c_a,
              "int1_gain_error": float(gain1 / int1.g - 1),
              "int1_ratio": int1.g}
    parameters = {"corner": corner, "stage1": mash.integrator_to_dict(stage1),
                  "in_band_noise_v": in_band,
                  "ota_gain_db": [float(20 * np.log10(g)) for g in gains],
                  "node_a_f": int1.c_a, "capacitors_int1_f": caps1,
                  "capacitors_int2_f": caps2}

    if with_int2:
        int2 = cds.int2_network(caps2, c_a=cgg + wire_load(WIRES_INT2, "ap"),
                                c_b=wire_load(WIRES_INT2, "bp"))
        # int2 has no settling run of its own; its load is lighter, so int1's
        # figure bounds it
        stage2 = stage(int2, mash.G2, y2_gain, levels, gains, settling_error)
        v1_ratio = caps2["cv"] / caps2["cf"]
        e1_gain_error = cds.e1_gain_error(caps2, v1_gain / v1_ratio - 1,
                                          y2_gain / int2.g - 1)
        result.update(stage2=stage2, e1_gain_error=e1_gain_error,
                      int2_v1_gain_error=float(v1_gain / v1_ratio - 1),
                      int2_y2_gain_error=float(y2_gain / int2.g - 1),
                      int2_ratio=caps2["cv"] / caps2["cy2"],
                      e1_path_error=float((1 + e1_gain_error) * (1 + stage1.gain_error) - 1))
        parameters.update(stage2=mash.integrator_to_dict(stage2),
                          e1_gain_error=e1_gain_error)
    (directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return result


def load_parameters(path):
    """The model's inputs from a model_parameters.json."""
    try:
        values = json.loads(Path(path).read_text())
        return {"stage1": mash.integrator_from_dict(values["stage1"]),
                "stage2": mash.integrator_from_dict(values["stage2"]),
                "in_band_noise_v": float(values["in_band_noise_v"]),
                "e1_gain_error": float(values.get("e1_gain_error", 0.0))}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error


__all__ = ["BlockError", "SpiceDataError", "block_parameters", "load_parameters"]
