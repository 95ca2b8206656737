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

from mash_chunks import run_ngspice  # noqa: E402
from model import cds, mash  # noqa: E402
from model.measure import settling_error_pct  # noqa: E402
from model.spice_data import SpiceDataError, read_wrdata  # noqa: E402
from noise_post import noise_budget, read_op_check, read_spectrum, CM_ERROR_MAX  # noqa: E402
from settle_post import STEP_CYCLE, integration_ends  # noqa: E402

DECKS = {
    "ota_gain": ROOT / "benches" / "ota_gain.sp",
    "settle":   ROOT / "benches" / "settle.sp",
    "noise":    ROOT / "benches" / "noise.sp",
}
WIRES_INT1 = ROOT / "netlist" / "nyala_int1_core_wires.inc"
WIRES_INT2 = ROOT / "netlist" / "nyala_int2.sp"

# the swing over which the gain table must reach, differential
LEVEL_REACH = 0.35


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


def extracted_ic(line, netlist_text):
    """An .ic line with inner nets of a drawn cell under their extracted names.

    The extraction flattens the cell, so the net cmfb of its OTA instance
    xota becomes xota_cmfb: v(xint1.xota.cmfb) is then v(xint1.xota_cmfb).
    """
    def rename(match):
        parts = match.group(1).split(".")
        if len(parts) < 3:
            return match.group(0)
        flat = "_".join(parts[1:])
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist_text):
            return f"v({parts[0]}.{flat})"
        return match.group(0)
    return _IC_NODE.sub(rename, line)


def compose(body, header, netlist, root=ROOT):
    """A bench deck with sign-off's header and cell netlist.

    Every .include of the bench that only defines subcircuits which the cell
    netlist already holds is left out, because sign-off's netlist (with the
    drawn core extracted) must stand, and .ic names follow that netlist.
    """
    netlist_text = Path(netlist).read_text(errors="replace")
    defined = defined_subckts(netlist_text)
    lines = body.splitlines()
    if not lines:
        raise BlockError("empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    in_ic = False
    for line in lines[1:]:
        stripped = line.lstrip().lower()
        in_ic = stripped.startswith(".ic") or (in_ic and stripped.startswith("+"))
        if in_ic:
            line = extracted_ic(line, netlist_text)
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
    run_deck("settle", env, folder)
    normal = integration_ends(folder / "settle_normal.txt")["vod"]
    tenfold = integration_ends(folder / "settle_long.txt")["vod"]
    step = normal[STEP_CYCLE] - normal[STEP_CYCLE - 1]
    if abs(step) < 1e-3:
        raise BlockError(f"settle step is only {step:.3g} V")
    return 1e-2 * settling_error_pct(normal[STEP_CYCLE], tenfold[STEP_CYCLE],
                                     normal[STEP_CYCLE - 1])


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

def stage(network, levels, gains, settling_error):
    """Integrator of the model from the charge equations at every level."""
    errors = [cds.pole_and_gain(network, gain) for gain in gains]
    pole_errors = tuple(float(e) for e, _ in errors)
    gain_errors = [g for _, g in errors]
    # the gain error is taken at mid-swing; its change over the swing shows
    # as the pole error's
    return mash.Integrator(g=network.g, pole_error=pole_errors[0],
                           gain_error=float(gain_errors[0]), settling=float(settling_error),
                           levels=tuple(float(v) for v in levels), pole_errors=pole_errors)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"]}


def block_parameters(env=None, with_noise=True):
    """Run the block benches at this corner and return the model's inputs.

    Writes model_parameters.json into the run folder. Without noise the
    .noise run is left out and the in-band noise is None.
    """
    env = env or environment()
    corner = env.get("corner") or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlockError("the corner is unknown: SIGNOFF_CORNER is not set")
    directory = Path(env["dir"])
    levels, gains, cgg = ota_gain(env, directory / "ota_gain")
    settling_error = settling(env, directory / "settle")
    in_band = noise(env, directory / "noise") if with_noise else None

    int1 = replace(cds.INT1, c_a=cgg + wire_load(WIRES_INT1, "ap"),
                   c_b=wire_load(WIRES_INT1, "bp"))
    int2 = replace(cds.INT2, c_a=cgg + wire_load(WIRES_INT2, "ap"),
                   c_b=wire_load(WIRES_INT2, "bp"))
    # int2 has no settle run of its own; its load is lighter, so int1's
    # figure bounds it
    stage1 = stage(int1, levels, gains, settling_error)
    stage2 = stage(int2, levels, gains, settling_error)

    parameters = {
        "corner": corner,
        "stage1": mash.integrator_to_dict(stage1),
        "stage2": mash.integrator_to_dict(stage2),
        "in_band_noise_v": in_band,
        "ota_gain_db": [float(20 * np.log10(g)) for g in gains],
        "node_a_f": int1.c_a,
    }
    (directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return {"stage1": stage1, "stage2": stage2, "in_band_noise_v": in_band,
            "ota_gain_db": float(20 * np.log10(gains.min())),
            "ota_gain_mid_db": float(20 * np.log10(gains[0])),
            "node_a_f": int1.c_a}


def load_parameters(path):
    """The model's inputs from a model_parameters.json."""
    try:
        values = json.loads(Path(path).read_text())
        return {"stage1": mash.integrator_from_dict(values["stage1"]),
                "stage2": mash.integrator_from_dict(values["stage2"]),
                "in_band_noise_v": float(values["in_band_noise_v"])}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error


__all__ = ["BlockError", "SpiceDataError", "block_parameters", "load_parameters"]
