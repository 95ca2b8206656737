#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mash_chunks.py  whole-modulator transients simulated in chunks
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model.spice_data import SpiceDataError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# ngspice 45 stops the whole-modulator transient near a clock edge after 1
# to 160 cycles, because PSP103 through OSDI returns NaN in a Newton
# iteration and every retry restarts from it. A run restarted through .ic
# from an earlier cycle's node voltages runs through the same point, so the
# record is simulated in chunks, each started from the previous chunk's
# final node voltages without uic.
CHUNK_CYCLES = 16
# boundaries a quarter period after a clk rising edge: middle of phase 1
BOUNDARY_PHASE = 0.25
# a last chunk shorter than this many periods joins the one before it
SHORTEST_CHUNK = 2.0

# A chunk that stops is run again from its own start with the second
# maximum step. If that stops too, it is split at the last boundary at least
# half a period before the earliest stop, because a run restarted a cycle
# earlier passes a point where the unbroken run stopped, whatever its step.
# A piece that stops within its first period tries the remaining steps.
# The step is held by the truncation error, not by the maximum: over 48
# cycles of mash_dc's circuit at tt, 100 ns gave 217 accepted steps per
# cycle against 228 with 40 ns and the same V1 samples within 7 uV.
MAX_STEPS = ("100n", "40n", "20n", "7n")
# last resort for a piece that stops with every step: tighter tolerances
# move the Newton iterations off the point where they ran away
LAST_STEP = "10n"
LAST_OPTIONS = "reltol=1e-4 trtol=10 chgtol=1e-15 rshunt=1e12 num_threads=1"
STEPS_BEFORE_SPLIT = 2
MAX_SPLITS = 24
PRINT_STEP = "10n"
# control lines after the write, for the cost runs' statistics
CONTROL_EXTRA = ()

# chgtol 3e-15 makes the comparators regenerate in fine enough steps: with
# the default 1e-14 the latch bench decided 10 mV inputs the wrong way.
# trtol stays at 50 for the same reason. At 70 the reltol check's 256
# cycles took another path from cycle 136 on, and at 100 and 200, and with
# trap, the latches decided 3 to 30 mV inputs the wrong way in 48 cycles.
# KLU costs about 4 % less than the default solver in these transients,
# and no chunk deck runs .noise, which KLU breaks.
OPTIONS = "reltol=2e-4 trtol=50 chgtol=3e-15 rshunt=1e12 num_threads=1 klu"

NETLISTS = (
    ROOT / "build" / "nyala_int1_core.sp",
    ROOT / "netlist" / "nyala_int2.sp",
    ROOT / "netlist" / "nyala_mash.sp",
)
SOURCES = ROOT / "benches" / "mash_sources.inc"

# columns of the record: name -> (positive vector, negative vector or None, sign)
MEASURED = {
    "vod1": ("v(xmash.v1p)", "v(xmash.v1n)", 1.0),
    "vod2": ("v(xmash.v2p)", "v(xmash.v2n)", 1.0),
    "ph1":  ("v(xmash.p1)", None, 1.0),
    "ph2":  ("v(xmash.p2)", None, 1.0),
    "clk":  ("v(clk)", None, 1.0),
    "q1":   ("v(y1)", None, 1.0),
    "q2":   ("v(y2)", None, 1.0),
    "isup": ("i(vsup)", None, -1.0),
}


@dataclass(frozen=True)
class Top:
    """What a chunk deck puts around the cells: netlists, sources and columns."""
    netlists: tuple
    sources: Path
    measured: dict


def bench_top(netlists=None, sources=None, measured=None):
    """A Top whose parts left out are the whole modulator's."""
    return Top(tuple(NETLISTS if netlists is None else netlists),
               Path(SOURCES if sources is None else sources),
               dict(MEASURED if measured is None else measured))


FATAL = ("timestep too small", "singular matrix", "aborted", "simulation interrupted",
         "no such vector", "fatal", "error")


class ChunkError(Exception):
    """A chunk that failed with every maximum step, or a broken set-up."""


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 976.5625n or 1.5meg."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                         text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def source_period(path=SOURCES):
    """The clock period tper that mash_sources.inc defines."""
    match = re.search(r"^\s*\.param\s+.*\btper\s*=\s*([^\s{}]+)", Path(path).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ChunkError(f"{path}: no .param tper")
    return spice_number(match.group(1))


def number(value):
    """A float written so that ngspice reads back the same double."""
    return repr(float(value))


# ----------------------------------------------------------------------------
# Chunk plan and source timing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Chunk:
    index: int
    start: float    # clock periods from t = 0
    stop: float

    def label(self, count):
        return (f"chunk {self.index + 1} of {count} "
                f"(periods {self.start:g} to {self.stop:g})")


def plan_chunks(total_periods, chunk_cycles=CHUNK_CYCLES, phase=BOUNDARY_PHASE):
    """Chunks covering 0..total_periods, cut at k*chunk_cycles + phase periods.

    chunk_cycles None gives one unsplit chunk.
    """
    if not total_periods > 0:
        raise ValueError("total_periods must be positive")
    cuts = [0.0]
    if chunk_cycles:
        k = 1
        while k * chunk_cycles + phase < total_periods:
            cuts.append(k * chunk_cycles + phase)
            k += 1
        if len(cuts) > 1 and total_periods - cuts[-1] < SHORTEST_CHUNK:
            cuts.pop()
    cuts.append(float(total_periods))
    return [Chunk(index, start, stop)
            for index, (start, stop) in enumerate(zip(cuts[:-1], cuts[1:]))]


def clock_delay(start_periods, tper):
    """Delay of the clock pulse in a chunk starting at start_periods.

    The unsplit clock is pulse(0 vdd 0 ...) with period tper, so a chunk
    whose local time 0 is the global start_periods*tper needs the delay
    -(start_periods mod 1)*tper. ngspice folds a negative delay into the
    period, so the pulse is periodic from local time 0 on.
    """
    fraction = start_periods - math.floor(start_periods)
    return -fraction * tper if fraction else 0.0


def pulse_value(t, v1, v2, td, tr, tf, pw, per):
    """ngspice's PULSE source at time t (for tests and checks)."""
    t = np.asarray(t, dtype=float) - td
    t = np.where(t > per, t - per * np.floor(t / per), t)
    rising = v1 + (v2 - v1) * t / tr
    falling = v2 + (v1 - v2) * (t - tr - pw) / tf
    return np.select([t <= 0, t < tr, t <= tr + pw, t < tr + pw + tf],
                     [v1, rising, v2, falling], v1)


def clock_value(t, vdd, tper, td=0.0):
    """The bench clock of mash_sources.inc."""
    return pulse_value(t, 0.0, vdd, td, 1e-9, 1e-9, tper / 2 - 1e-9, tper)


def sine_value(t, vo, va, freq, td=0.0, phase_deg=0.0):
    """ngspice's SIN source without damping."""
    t = np.asarray(t, dtype=float) - td
    phase = np.radians(phase_deg)
    return np.where(t <= 0, vo + va * np.sin(phase),
                    vo + va * np.sin(2 * np.pi * freq * t + phase))


# ----------------------------------------------------------------------------
# ngspice raw files
# ----------------------------------------------------------------------------

@dataclass
class RawData:
    names: list          # lower-case variable names, the scale first
    kinds: list          # voltage, current, time ...
    table: np.ndarray    # points x variables

    def column(self, name):
        try:
            return self.table[:, self.names.index(name.lower())]
        except ValueError:
            raise SpiceDataError(f"raw file has no vector {name}") from None

    def voltages(self, row=-1):
        """Node name -> voltage of one row, for every voltage vector."""
        result = {}
        for index, (name, kind) in enumerate(zip(self.names, self.kinds)):
            if kind != "voltage":
                continue
            match = re.fullmatch(r"v\((.+)\)", name)
            result[match.group(1) if match else name] = float(self.table[row, index])
        return result


def read_raw(path):
    """Read an ngspice binary raw file of one real plot (tran, dc, op)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: raw file not found")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in blob[:1 << 20]:
            raise SpiceDataError(f"{path}: ASCII raw file; set filetype=binary")
        raise SpiceDataError(f"{path}: no 'Binary:' line, not an ngspice raw file")
    try:
        header = blob[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise SpiceDataError(f"{path}: header is not text") from None

    fields = {}
    lines = header.splitlines()
    for number_, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key.strip().lower() == "variables":
            variable_lines = lines[number_ + 1:]
            break
        fields[key.strip().lower()] = value.strip()
    else:
        raise SpiceDataError(f"{path}: header has no 'Variables:' list")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceDataError(f"{path}: header lacks a valid variable or point count") from None
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise SpiceDataError(f"{path}: flags '{fields.get('flags')}', only real plots are read")
    if count < 1 or points < 1:
        raise SpiceDataError(f"{path}: {count} variables and {points} points")

    names, kinds = [], []
    for expected, line in enumerate(line for line in variable_lines if line.strip()):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(expected):
            raise SpiceDataError(f"{path}: bad variable line '{line.strip()}'")
        names.append(parts[1].lower())
        kinds.append(parts[2].lower())
    if len(names) != count:
        raise SpiceDataError(f"{path}: {len(names)} variables listed, header says {count}")

    data = blob[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(data) != expected:
        raise SpiceDataError(
            f"{path}: {len(data)} data bytes, expected {expected} for {points} points "
            f"of {count} variables (truncated or garbled)")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count).copy()
    if not np.all(np.isfinite(table)):
        raise SpiceDataError(f"{path}: NaN or inf in the data")
    if points > 1 and np.any(np.diff(table[:, 0]) < 0):
        raise SpiceDataError(f"{path}: scale {names[0]} decreases (garbled)")
    return RawData(names, kinds, table)


# ----------------------------------------------------------------------------
# Restart through .ic
# ----------------------------------------------------------------------------

_GROUND = {"0", "gnd", "gnd!"}


def _statements(text):
    """Top-level netlist statements, continuation lines joined, subcircuits left out."""
    statements, depth = [], 0
    for statement in joined_lines(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0:
            statements.append(statement)
    return statements


def source_fixed_nodes(*texts):
    """Nodes whose voltage an ideal source sets, in top-level netlist text.

    V and E sources and B sources with v= tie their two nodes together.
    Every node of a group so tied to ground is fixed. Of a group that floats
    (sources between free nodes only), all nodes but the first one seen are
    taken as fixed, so that the .ic lines never pin both ends of a source.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    order = []
    for text in texts:
        for statement in _statements(text):
            tokens = statement.replace("(", " ").replace(")", " ").split()
            if len(tokens) < 3 or tokens[0][0].lower() not in "veb":
                continue
            if tokens[0][0].lower() == "b" and not re.search(r"\bv\s*=", statement, re.I):
                continue
            plus, minus = ("0" if node in _GROUND else node
                           for node in (tokens[1].lower(), tokens[2].lower()))
            order += [node for node in (plus, minus) if node not in parent]
            parent[root(plus)] = root(minus)

    grounded = root("0")
    fixed, kept = set(), set()
    for node in order:
        group = root(node)
        if group == grounded:
            fixed.add(node)
        elif group in kept:
            fixed.add(node)
        else:
            kept.add(group)
    return fixed - _GROUND


def ic_lines(voltages, fixed, per_line=4):
    """.ic lines for every node in voltages, except '#' names and fixed nodes."""
    fixed = {node.lower() for node in fixed} | _GROUND
    entries = [f"v({node})={value:.12g}" for node, value in voltages.items()
               if "#" not in node and node.lower() not in fixed]
    if not entries:
        return []
    lines = []
    for first in range(0, len(entries), per_line):
        prefix = ".ic" if first == 0 else "+"
        lines.append(prefix + " " + " ".join(entries[first:first + per_line]))
    return lines


# ----------------------------------------------------------------------------
# State nodes of the simulated netlist
# ----------------------------------------------------------------------------

# terminals of each element letter; e and g with a value= or poly form have two
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4,
             "f": 2, "h": 2, "m": 4, "q": 3, "j": 3, "s": 4, "w": 2, "k": 0}


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(*texts):
    """Subcircuit name -> (ports, body lines) of every .subckt in texts."""
    library, stack = {}, []
    for text in texts:
        for line in joined_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                if len(tokens) < 2:
                    raise ChunkError(f"'{line}' names no subcircuit")
                ports = [token.lower() for token in tokens[2:] if "=" not in token
                         and token.lower() not in ("params:", "param:")]
                stack.append((tokens[1].lower(), ports, []))
            elif word == ".ends":
                if not stack:
                    raise ChunkError(".ends without .subckt")
                name, ports, body = stack.pop()
                library[name] = (ports, body)
            elif stack:
                stack[-1][2].append(line)
    if stack:
        raise ChunkError(f"subcircuit {stack[-1][0]} has no .ends")
    return library


def netlist_nodes(top_lines, library):
    """Every node of the flattened circuit, named as ngspice names it.

    Instances of subcircuits missing from library (the kit's devices) are
    leaves, so their inner nodes are not listed. A missing cell of the
    project's own (nyala_...) is an error.
    """
    nodes = set()

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise ChunkError(f"subcircuits nested deeper than 20 below {prefix}")

        def node(name):
            name = name.lower()
            if name in _GROUND:
                return "0"
            return mapping.get(name, prefix + name)

        for line in lines:
            tokens = line.replace("(", " ( ").replace(")", " ) ").split()
            letter = tokens[0][0].lower()
            if letter == ".":
                continue
            if letter == "x":
                end = next((index for index, token in enumerate(tokens)
                            if "=" in token or token in ("(", ")")), len(tokens))
                if end < 3:
                    raise ChunkError(f"'{line}' names no subcircuit")
                name, connections = tokens[end - 1].lower(), tokens[1:end - 1]
                if name not in library:
                    if name.startswith("nyala_"):
                        raise ChunkError(f"subcircuit {name} of '{tokens[0]}' is in none "
                                         f"of the netlists")
                    nodes.update(node(connection) for connection in connections)
                    continue
                ports, body = library[name]
                if len(ports) != len(connections):
                    raise ChunkError(f"'{tokens[0]}' connects {len(connections)} nodes "
                                     f"to {name}'s {len(ports)} ports")
                inner = dict(zip(ports, (node(connection) for connection in connections)))
                expand(body, f"{prefix}{tokens[0].lower()}.", inner, depth + 1)
                continue
            if letter not in TERMINALS:
                raise ChunkError(f"'{line}': element {tokens[0]} is not known to the "
                                 f"state-node check")
            count = TERMINALS[letter]
            if letter in "eg" and len(tokens) > 3 and (
                    "=" in tokens[3] or tokens[3].lower() in ("value", "poly", "table")):
                count = 2
            if len(tokens) < count + 1:
                raise ChunkError(f"'{line}' has fewer than {count} nodes")
            nodes.update(node(name) for name in tokens[1:count + 1])

    expand(top_lines, "", {}, 0)
    return nodes - {"0"}


def top_lines(*texts):
    """Top-level element lines of texts, subcircuit bodies left out."""
    return [line for text in texts for line in _statements(text)
            if not line.startswith(".")]


def state_nodes(netlist, top, input_lines):
    """Nodes of the deck that a chunk restart must carry over.

    netlist is the cell netlist that the deck includes (sign-off's, with the
    drawn core extracted), top the Top around it. Nodes that a source fixes
    are left out, so every node listed holds charge of its own.
    """
    texts = [Path(netlist).read_text(errors="replace")]
    texts += [Path(path).read_text(errors="replace") for path in assemblies(netlist, top.netlists)]
    sources = top.sources.read_text(errors="replace")
    inputs = "\n".join(input_lines(0.0))
    library = subcircuits(*texts, sources)
    nodes = netlist_nodes(top_lines(*texts, sources, inputs), library)
    if not nodes:
        raise ChunkError(f"no nodes found in {netlist} and {top.sources}")
    return nodes - source_fixed_nodes(sources, inputs)


def unsaved_nodes(expected, ic):
    """Nodes of expected that the .ic lines of a chunk end do not set."""
    saved = set()
    for line in ic:
        saved.update(name.lower() for name in re.findall(r"v\(([^)]+)\)=", line, re.I))
    return sorted(set(expected) - saved)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def assemblies(netlist, netlists=None):
    """The hand-written netlists that the cell netlist does not already hold.
    Sign-off puts the drawn core's extracted netlist among the cells, and
    that one must stand, so the schematic's copy is left out."""
    netlists = NETLISTS if netlists is None else netlists
    text = Path(netlist).read_text(errors="replace")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text,
                                                   re.IGNORECASE | re.MULTILINE)}
    return [path for path in netlists if Path(path).stem.lower() not in defined]


def header_has_gear(header_path):
    text = Path(header_path).read_text(errors="replace")
    return re.search(r"^\s*\.options?\b.*\bmethod\s*=\s*gear\b", text,
                     re.IGNORECASE | re.MULTILINE) is not None


def input_network(source):
    """Deck lines of a differential input around vcm from the source of vid,
    each side through 1 kohm."""
    return [
        source,
        "einp vinp0 vcm0 vid 0 0.5",
        "einn vinn0 vcm0 vid 0 -0.5",
        "rinp vinp0 vinp 1k",
        "rinn vinn0 vinn 1k",
    ]


def chunk_deck(title, chunk, tper, input_lines, header, netlist, max_step,
               ic=(), gear_in_header=True, raw_name="chunk.raw", options=OPTIONS, top=None):
    """The ngspice deck of one chunk."""
    top = top or bench_top()
    stop = (chunk.stop - chunk.start) * tper
    options = options if gear_in_header else options + " method=gear"
    lines = [
        f"* {title}: periods {chunk.start:g} to {chunk.stop:g}, maximum step {max_step}",
        f".include {header}",
        f".include {netlist}",
        "* clock delay that continues the unsplit clock at this chunk's start",
        f".param tclk={number(clock_delay(chunk.start, tper))}",
        *[f".include {path}" for path in assemblies(netlist, top.netlists)],
        f".include {top.sources}",
        f".options {options}",
        "",
        "* input",
        *input_lines(chunk.start),
    ]
    if ic:
        lines += ["", "* final node voltages of the previous chunk", *ic]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set noinit",
        "set filetype=binary",
        f"tran {PRINT_STEP} {number(stop)} 0 {max_step}",
        f"write {raw_name}",
        *CONTROL_EXTRA,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run_ngspice(deck_path):
    """Run one deck; return None when it ran, else the reason it failed."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    for line in log_path.read_text(errors="replace").splitlines():
        lower = line.lower()
        if any(word in lower for word in FATAL):
            # "time = 4.9e-07" would read as a figure in the bench's output
            return re.sub(r"\s*=\s*", "=", " ".join(line.split()))
    if result.returncode != 0:
        return f"ngspice exit status {result.returncode}"
    return None


def chunk_record(raw, chunk, tper, measured=None):
    """Measured columns of one chunk on the global time axis."""
    local = raw.column("time")
    columns = {"scale": local + chunk.start * tper}
    for name, (plus, minus, sign) in (MEASURED if measured is None else measured).items():
        values = raw.column(plus).copy()
        if minus is not None:
            values = values - raw.column(minus)
        columns[name] = sign * values
    return columns


def join_records(parts):
    """Chunk records joined on the global time axis.

    A chunk's first point lies at the previous chunk's last instant, so it
    is dropped and the boundary appears once, from the earlier chunk.
    """
    if not parts:
        raise ChunkError("no chunk records to join")
    joined = [parts[0]]
    for before, part in zip(parts, parts[1:]):
        gap = part["scale"][0] - before["scale"][-1]
        if abs(gap) > 1e-6 * (before["scale"][-1] - before["scale"][0]):
            raise ChunkError(f"chunk starts at {part['scale'][0]:.9g} s, the one before "
                             f"ends at {before['scale'][-1]:.9g} s")
        joined.append({name: values[1:] for name, values in part.items()})
    data = {name: np.concatenate([part[name] for part in joined]) for name in parts[0]}
    if np.any(np.diff(data["scale"]) <= 0):
        raise ChunkError("time of the joined record does not increase")
    return data


class ChunkStopped(ChunkError):
    """Every attempt of a chunk stopped; stopped_at is the earliest local time."""

    def __init__(self, message, stopped_at):
        super().__init__(message)
        self.stopped_at = stopped_at


def stop_time(reason):
    """Local time (s) at which ngspice stopped, from its message, or None."""
    match = re.search(r"\btime\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", reason or "", re.I)
    return float(match.group(1)) if match else None


def split_point(start, stop, stopped_periods):
    """Boundary to split a piece at, before a stop stopped_periods into it, or None."""
    if stopped_periods is None:
        return None
    whole = math.floor(stopped_periods - 0.5)
    if whole < 1 or start + whole >= stop:
        return None
    return start + whole


def run_chunk(title, chunk, count, tper, input_lines, env, directory, ic, fixed_text,
              gear, steps=MAX_STEPS, log=sys.stderr, options=OPTIONS, top=None,
              expected=None):
    """Run one chunk with each of steps in turn until one completes.

    Returns (record, .ic lines of its end, attempts that stopped). Raises
    ChunkStopped when every step stops, and ChunkError when a node of
    expected has no saved value at the chunk's end. The log of a stopped attempt is
    kept as chunkNNN_fromSTART_failed_STEP.log.
    """
    top = top or bench_top()
    stop = (chunk.stop - chunk.start) * tper
    reason, earliest = None, None
    for attempt, max_step in enumerate(steps):
        stem = f"chunk{chunk.index:03d}"
        deck_path = directory / f"{stem}.sp"
        raw_path = directory / f"{stem}.raw"
        raw_path.unlink(missing_ok=True)
        deck = chunk_deck(title, chunk, tper, input_lines, env["header"], env["netlist"],
                          max_step, ic, gear, raw_path.name, options, top)
        deck_path.write_text(deck)
        began = time.monotonic()
        reason = run_ngspice(deck_path)
        raw = None
        if reason is None:
            try:
                raw = read_raw(raw_path)
                end = raw.column("time")[-1]
                if end < stop * (1 - 1e-9):
                    reason = f"output ends at time = {end:.6g} s of {stop:.6g} s"
            except SpiceDataError as error:
                reason = str(error)
        raw_path.unlink(missing_ok=True)
        seconds = time.monotonic() - began
        if reason is None:
            print(f"{title}: {chunk.label(count)} ran with {max_step} in {seconds:.0f} s",
                  file=log, flush=True)
            voltages = raw.voltages()
            fixed = source_fixed_nodes(deck, fixed_text)
            ic_next = ic_lines(voltages, fixed)
            if expected is not None:
                unsaved = unsaved_nodes(expected, ic_next)
                if unsaved:
                    shown = ", ".join(unsaved[:8]) + (" ..." if len(unsaved) > 8 else "")
                    raise ChunkError(
                        f"{title}: {len(unsaved)} state nodes of {env['netlist']} have no "
                        f"saved value at the end of {chunk.label(count)}, so the next chunk "
                        f"would start them from the operating point: {shown}")
            return chunk_record(raw, chunk, tper, top.measured), ic_next, attempt
        stopped = stop_time(reason)
        if stopped is not None:
            earliest = stopped if earliest is None else min(earliest, stopped)
        # signoff voids a run whose output quotes an ngspice error, so the
        # reason goes to chunks.log and the output only says what happens
        failed_log = deck_path.with_suffix(".log")
        if failed_log.is_file():
            failed_log.rename(directory / f"{stem}_from{chunk.start:g}_failed_{max_step}.log")
        with open(directory / "chunks.log", "a") as notes:
            notes.write(f"{title}: {chunk.label(count)}, maximum step {max_step}, "
                        f"{seconds:.0f} s: {reason}\n")
        print(f"{title}: {chunk.label(count)} did not complete with maximum step "
              f"{max_step} after {seconds:.0f} s, reason in chunks.log", file=log, flush=True)
    raise ChunkStopped(f"{title}: {chunk.label(count)} stopped with every maximum step "
                       f"of {', '.join(steps)}, the last with: {reason}", earliest)


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise ChunkError(f"{', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"])}


def simulate(title, total_periods, input_lines, env=None, chunk_cycles=CHUNK_CYCLES,
             log=sys.stderr, netlists=None, sources=None, measured=None, options=OPTIONS):
    """Simulate 0..total_periods clock periods in chunks.

    input_lines(start_periods) gives the deck lines of the input for a chunk
    that starts at that global time. netlists, sources and measured replace
    the whole modulator's NETLISTS, SOURCES and MEASURED for another top.
    options replaces OPTIONS in every attempt but the last resort. Returns
    the record (dict of global time "scale" and the measured columns) and
    the number of reruns.
    """
    top = bench_top(netlists, sources, measured)
    env = env or environment()
    directory = Path(env["dir"])
    directory.mkdir(parents=True, exist_ok=True)
    tper = source_period(top.sources)
    gear = header_has_gear(env["header"])
    if not gear:
        print(f"note: {env['header']} sets no method=gear; the chunk decks set it",
              file=log)
    fixed_text = top.sources.read_text()
    expected = state_nodes(env["netlist"], top, input_lines)
    pieces = [(chunk.start, chunk.stop) for chunk in plan_chunks(total_periods, chunk_cycles)]

    parts, ic, reruns, splits = [], (), 0, 0
    while pieces:
        start, stop = pieces.pop(0)
        chunk = Chunk(len(parts), start, stop)
        count = len(parts) + 1 + len(pieces)
        try:
            record, ic_next, attempts = run_chunk(
                title, chunk, count, tper, input_lines, env, directory, ic, fixed_text,
                gear, MAX_STEPS[:STEPS_BEFORE_SPLIT], log, options, top, expected)
        except ChunkStopped as stopped:
            reruns += STEPS_BEFORE_SPLIT
            at = None if stopped.stopped_at is None else stopped.stopped_at / tper
            cut = split_point(start, stop, at)
            if cut is not None and splits < MAX_SPLITS:
                splits += 1
                print(f"{title}: split at period {cut:g} and run again", file=log, flush=True)
                pieces[:0] = [(start, cut), (cut, stop)]
                continue
            try:
                record, ic_next, attempts = run_chunk(
                    title, chunk, count, tper, input_lines, env, directory, ic, fixed_text,
                    gear, MAX_STEPS[STEPS_BEFORE_SPLIT:], log, options, top, expected)
            except ChunkStopped:
                reruns += len(MAX_STEPS) - STEPS_BEFORE_SPLIT
                record, ic_next, attempts = run_chunk(
                    title, chunk, count, tper, input_lines, env, directory, ic, fixed_text,
                    gear, (LAST_STEP,), log, LAST_OPTIONS, top, expected)
        reruns += attempts
        ic = ic_next
        parts.append(record)
    data = join_records(parts)
    np.savez_compressed(directory / f"{title}_record.npz", **data)
    return data, reruns


def run_bench(title, record, extra_periods, input_lines, figures, argv=None):
    """Run a modulator command bench and print its figures; None on failure.

    figures(data, samples, vdd, cycles) gives the figures of the record.
    """
    from mash_samples import cycle_samples

    parser = argparse.ArgumentParser(description=f"{title} command bench")
    parser.add_argument("--cycles", type=int, default=record,
                        help="record cycles (development only)")
    args = parser.parse_args(argv)
    if args.cycles < 4:
        parser.error("--cycles must be at least 4")

    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise ChunkError("SIGNOFF_VDD is not set")
        data, reruns = simulate(title, extra_periods + args.cycles, input_lines)
        values = figures(data, cycle_samples(data, vdd), vdd, args.cycles)
    except (ChunkError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return None

    values["chunk_reruns"] = str(reruns)
    for name, value in values.items():
        print(f"{name} = {value}")
    return values


# ----------------------------------------------------------------------------
# Unsplit against chunked (make chunk_check)
# ----------------------------------------------------------------------------

def standalone_environment(directory):
    """Header, cell netlist and .spiceinit at tt for runs outside signoff."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ChunkError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    directory.mkdir(parents=True, exist_ok=True)
    header = directory / "header_tt.inc"
    header.write_text("\n".join([
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        f".lib {kit}/models/cornerCAP.lib cap_typ",
        ".option seed=1 method=gear",
        ".temp 27",
        ".param vdd=1.2",
        ""]))
    cells = ["nyala_ota", "nyala_bias", "nyala_latch", "nyala_clkgen", "nyala_dacsel",
             "nyala_tgate"]
    netlist = directory / "cells.spice"
    texts = []
    for cell in cells:
        path = ROOT / "build" / f"{cell}.spice"
        if not path.is_file():
            raise ChunkError(f"{path} missing; run make netlists")
        texts.append(path.read_text())
    netlist.write_text("\n".join(texts))
    init = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit}/osdi/{name}.osdi"
             for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    for folder in ("unsplit", "chunked"):
        (directory / folder).mkdir(exist_ok=True)
        (directory / folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return {"header": str(header), "netlist": str(netlist)}


def chunk_check(cycles, directory):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import mash_dc
    from mash_samples import cycle_samples

    base = standalone_environment(directory)
    total = cycles + mash_dc.TAIL
    runs = {"unsplit": None, "chunked": cycles // 2}

    def one(name):
        env = dict(base, dir=directory / name)
        with open(directory / f"{name}.log", "w") as log:
            try:
                return simulate(f"check_{name}", total, mash_dc.input_lines, env,
                                chunk_cycles=runs[name], log=log)
            except ChunkError as error:
                return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    for name, result in results.items():
        print(f"{name} run: " + (directory / f"{name}.log").read_text().strip()
              .replace("\n", f"\n{name} run: "))
    if isinstance(results["unsplit"], ChunkError):
        print(f"chunk_check: the unsplit run of {total} periods failed, so there is "
              f"nothing to compare against: {results['unsplit']}")
        return 1
    if isinstance(results["chunked"], ChunkError):
        print(f"chunk_check: the chunked run failed: {results['chunked']}")
        return 1

    vdd = 1.2
    whole = cycle_samples(results["unsplit"][0], vdd)
    split = cycle_samples(results["chunked"][0], vdd)
    count = min(len(whole["v1"]), len(split["v1"]))
    difference = np.abs(whole["v1"][:count] - split["v1"][:count])
    worst = int(np.argmax(difference))
    bits = int(np.sum(whole["y1"][:count] != split["y1"][:count])
               + np.sum(whole["y2"][:count] != split["y2"][:count]))
    print(f"chunk_check: {count} V1 samples, chunk boundary at period "
          f"{plan_chunks(total, runs['chunked'])[1].start:g}")
    print(f"v1_max_difference_uv = {1e6 * difference.max():.3f}")
    print(f"chunk_check: largest at cycle {worst}; differing bits y1, y2: {bits}")
    if difference.max() > 10e-6 or bits:
        print("chunk_check: FAILED, the requirement is within 10 uV and equal bits")
        return 1
    print("chunk_check: within 10 uV")
    return 0


# ----------------------------------------------------------------------------
# Cost of one setting (mash_chunks.py cost)
# ----------------------------------------------------------------------------

STATISTICS = {
    "points":     r"transient timepoints\s*=\s*(\d+)",
    "iterations": r"transient iterations\s*=\s*(\d+)",
    "accepted":   r"accepted timepoints\s*=\s*(\d+)",
    "rejected":   r"rejected timepoints\s*=\s*(\d+)",
}


def log_statistics(directory):
    """Time points, Newton iterations and rejected steps summed over chunk logs."""
    totals = dict.fromkeys(STATISTICS, 0)
    logs = sorted(Path(directory).glob("chunk[0-9][0-9][0-9].log"))
    if not logs:
        raise ChunkError(f"{directory}: no chunk logs")
    for path in logs:
        text = path.read_text(errors="replace").lower()
        for name, pattern in STATISTICS.items():
            found = re.findall(pattern, text)
            if not found:
                raise ChunkError(f"{path}: no '{name}' in the ngspice statistics")
            totals[name] += int(found[-1])
    return totals


def edge_sources(directory, edge):
    """A copy of SOURCES whose clock edges take edge seconds."""
    text = SOURCES.read_text()
    old = "pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})"
    if old not in text:
        raise ChunkError(f"{SOURCES}: clock source not as expected")
    value = number(edge)
    path = Path(directory) / "sources.inc"
    path.write_text(text.replace(old, f"pulse(0 {{vdd}} {{tclk}} {value} {value} "
                                      f"{{tper/2-{value}}} {{tper}})"))
    return path


def cost(args):
    """CPU seconds per cycle of mash_dc's circuit at tt under one setting."""
    global CONTROL_EXTRA, MAX_STEPS
    import resource
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import mash_dc
    from mash_samples import cycle_samples

    directory = args.dir.resolve()
    base = standalone_environment(directory)
    env = dict(base, dir=directory / "unsplit")
    CONTROL_EXTRA = ("rusage all",)
    if args.steps:
        MAX_STEPS = tuple(args.steps.split(","))
    sources = edge_sources(directory, spice_number(args.edge)) if args.edge else None
    total = args.cycles + mash_dc.TAIL
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(directory / "cost.log", "w") as log:
        data, reruns = simulate("cost", total, mash_dc.input_lines, env, log=log,
                                sources=sources, options=args.options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    samples = cycle_samples(data, 1.2)
    np.savez(directory / "samples.npz", **samples)
    totals = log_statistics(env["dir"])
    print(f"options = {args.options}")
    print(f"steps = {','.join(MAX_STEPS)}  edge = {args.edge or '1n'}  periods = {total}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_cycle = {cpu / total:.3f}")
    print(f"reruns = {reruns}")
    print(f"accepted_points_per_cycle = {totals['accepted'] / total:.1f}")
    print(f"rejected_pct = {100 * totals['rejected'] / max(totals['points'], 1):.1f}")
    print(f"iterations_per_accepted_point = {totals['iterations'] / max(totals['accepted'], 1):.2f}")
    if args.against:
        other = np.load(Path(args.against).resolve() / "samples.npz")
        count = min(len(other["v1"]), len(samples["v1"]))
        bits = int(np.sum(other["y1"][:count] != samples["y1"][:count])
                   + np.sum(other["y2"][:count] != samples["y2"][:count]))
        print(f"against = {args.against}, {count} cycles")
        for key in ("v1", "v2"):
            difference = np.abs(other[key][:count] - samples[key][:count])
            print(f"{key}_max_difference_uv = {1e6 * difference.max():.2f}")
        print(f"differing_bits = {bits}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="modulator transients in chunks")
    sub = parser.add_subparsers(dest="command", required=True)
    check = sub.add_parser("check", help="unsplit against two chunks, mash_dc at tt")
    check.add_argument("--cycles", type=int, default=2 * CHUNK_CYCLES)
    check.add_argument("--dir", type=Path, default=ROOT / "build" / "chunk_check")
    timing = sub.add_parser("cost", help="CPU per cycle of mash_dc's circuit at tt")
    timing.add_argument("--cycles", type=int, default=48)
    timing.add_argument("--options", default=OPTIONS)
    timing.add_argument("--steps", help="maximum steps, comma-separated")
    timing.add_argument("--edge", help="clock edge time, e.g. 2n")
    timing.add_argument("--against", help="folder of an earlier cost run to compare with")
    timing.add_argument("--dir", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "cost":
            return cost(args)
        return chunk_check(args.cycles, args.dir)
    except ChunkError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
