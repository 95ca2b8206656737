# ----------------------------------------------------------------------------
# stability_probe.py  Probed and charged-capacitor copies of the netlists
# ----------------------------------------------------------------------------

import re
from pathlib import Path

BATTERY_HENRIES = 1e15
MOS_MODEL       = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
CLOCK_GATES     = ("p1", "p1b", "p2", "p2b")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _included(path, seen):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines.extend(_included(path.parent / target, seen))
        else:
            lines.append(line)
    return lines


def find_subckt(path, name):
    """Lines of subckt `name`, from .subckt to .ends, following includes."""
    lines = _included(path, set())
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path}: no subckt {name}")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[0].lower() == ".ends":
            return lines[start:index + 1]
    raise NetlistError(f"{path}: subckt {name} has no .ends")


def mos_devices(lines):
    """(index, name, drain, gate, source, bulk, model) of every kit MOS line."""
    devices = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0][0].lower() not in "xm" or len(tokens) < 6:
            continue
        if MOS_MODEL.match(tokens[5]):
            devices.append((index, tokens[0], *tokens[1:6]))
    return devices


def ports(lines):
    tokens = lines[0].split()
    return [token for token in tokens[2:] if "=" not in token]


# ----------------------------------------------------------------------------
# OTA with loop probes
# ----------------------------------------------------------------------------

def probe_ota(lines, name="nyala_ota_probe"):
    """Copy of the OTA with split gate nets.

    The gates of the input pair and of the CMFB sinks move to new nets. Each
    loop break holds a 0 V voltage injection between the driving net and a
    forward node, a 0 V current sense from the forward node to the gates and
    a current injection into the forward node, all at zero AC until the deck
    alters them. Returns the lines and the names and models of the core
    devices, which are the MOS devices not gated by a clock phase.
    """
    pins = ports(lines)
    if len(pins) < 2 or "vss" not in pins:
        raise NetlistError(f"{lines[0].split()[1]}: unexpected ports {' '.join(pins)}")
    breaks = {"p": pins[0], "n": pins[1], "c": "cmfb"}

    taken = set(" ".join(lines).lower().split())
    if any(token.startswith(("probe_", "bat_")) for token in taken):
        raise NetlistError("OTA netlist already uses probe_ or bat_ names")

    body = list(lines)
    hits = {side: 0 for side in breaks}
    core = []
    for index, device, drain, gate, source, bulk, model in mos_devices(body):
        if gate in CLOCK_GATES:
            continue
        core.append((device.lower(), model.lower()))
        for side, net in breaks.items():
            if gate == net:
                tokens = body[index].split()
                tokens[2] = f"probe_g{side}"
                body[index] = " ".join(tokens)
                hits[side] += 1
    if hits != {"p": 1, "n": 1, "c": 2}:
        raise NetlistError(
            f"gate nets hit {hits}, expected one input device per side and two CMFB sinks")

    tokens = body[0].split()
    tokens[1] = name
    body[0] = " ".join(tokens)

    added = ["* loop probes"]
    for side, net in breaks.items():
        added += [
            f"vinj_{side} probe_f{side} {net} dc 0 ac 0",
            f"vsen_{side} probe_f{side} probe_g{side} dc 0",
            f"iinj_{side} vss probe_f{side} dc 0 ac 0",
        ]
    return body[:-1] + added + [".ends"], core


# ----------------------------------------------------------------------------
# Copies for the frozen phase
# ----------------------------------------------------------------------------

def instance_nets(lines, instance):
    """Nets of a capacitor, or of its first unit where it is drawn as units
    (xcfp_1 for xcfp), which share both nets."""
    names = (instance.lower(), instance.lower() + "_1")
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens[0].lower() in names:
            return tokens[1], tokens[2]
    raise NetlistError(f"{lines[0].split()[1]}: no instance {instance}")


def with_batteries(lines, instances, voltages, series=f"l {BATTERY_HENRIES:g}"):
    """Put a charged-capacitor model across each listed capacitor.

    The model is a DC source at the capacitor's voltage from the transient in
    series with a huge inductor, so it holds the charge state at DC and is an
    open circuit at every frequency of the sweep. `voltages` maps the
    subcircuit's nets to their transient voltages. `series` names the series
    element and its value ("l 1e15" or "r 1e8"). A 1 Tohm series resistor
    cannot stand in for the inductor, because gate and junction leakage of 5
    to 40 pA per node would move the held voltages by volts.
    """
    kind, value = series.split()
    added = ["* charged-capacitor models"]
    for instance in instances:
        plus, minus = instance_nets(lines, instance)
        try:
            volts = voltages[plus] - voltages[minus]
        except KeyError as error:
            raise NetlistError(f"{instance}: no transient voltage for net {error}") from None
        label = instance.lower()
        added += [
            f"{kind}bat_{label} {plus} bat_{label} {value}",
            f"vbat_{label} bat_{label} {minus} dc {volts:.9f}",
        ]
    return lines[:-1] + added + lines[-1:]


def renamed(lines, name, swap=None):
    """Copy of a subckt under a new name, with one instance's cell swapped
    (old, new) when given."""
    body = list(lines)
    tokens = body[0].split()
    tokens[1] = name
    body[0] = " ".join(tokens)
    body[-1] = ".ends"
    if swap:
        old, new = swap
        hits = 0
        for index, line in enumerate(body[1:-1], start=1):
            tokens = line.split()
            if tokens[0][0].lower() == "x" and old in tokens[1:]:
                tokens[tokens.index(old)] = new
                body[index] = " ".join(tokens)
                hits += 1
        if hits != 1:
            raise NetlistError(f"{name}: {hits} instances of {old}, expected one")
    return body
