# ----------------------------------------------------------------------------
# spice_data.py  ngspice output readers for post scripts
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class SpiceDataError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")
    return lines


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, rows, first_line):
    width = len(rows[0])
    table = np.empty((len(rows), width))
    for index, fields in enumerate(rows):
        line = first_line + index
        if len(fields) != width:
            raise SpiceDataError(
                f"{path}:{line}: {len(fields)} columns, expected {width}")
        for column, token in enumerate(fields):
            try:
                value = float(token)
            except ValueError:
                raise SpiceDataError(
                    f"{path}:{line}: non-numeric value '{token}'") from None
            if not math.isfinite(value):
                raise SpiceDataError(f"{path}:{line}: value '{token}' is not finite")
            table[index, column] = value
    return table


def read_wrdata(path, columns):
    """Read a table written by ngspice's wrdata.

    The benches set wr_singlescale and wr_vecnames, so the file holds one
    header line of names and rows of ``scale v1 v2 ...``. With a header the
    requested columns are looked up by name (case-insensitive, as ngspice
    lowercases vector names). Without one they name the written vectors in
    order. The paired layout ``x a x b ...`` of plain wrdata is accepted as
    well. The scale (time or frequency) is returned under the key "scale".
    """
    columns = list(columns)
    if not columns:
        raise SpiceDataError("no columns requested")
    lines = _read_lines(path)

    header = None
    if not all(_is_number(token) for token in lines[0]):
        header = [name.lower() for name in lines[0]]
        lines = lines[1:]
        if not lines:
            raise SpiceDataError(f"{path}: header but no data rows")
    table = _parse_rows(path, lines, 2 if header else 1)
    width = table.shape[1]

    # layout from header
    if header is not None:
        if len(header) != width:
            raise SpiceDataError(
                f"{path}: header has {len(header)} names for {width} columns")
        paired = (width >= 4 and width % 2 == 0
                  and all(name == header[0] for name in header[0::2]))
        if paired:
            names, values = header[1::2], table[:, 1::2]
        else:
            names, values = header[1:], table[:, 1:]
        lookup = {}
        for index, name in enumerate(names):
            lookup.setdefault(name, index)
        missing = [name for name in columns if name.lower() not in lookup]
        if missing:
            raise SpiceDataError(
                f"{path}: missing column(s) {', '.join(missing)}; "
                f"file has {', '.join(names)}")
        picked = [lookup[name.lower()] for name in columns]

    # layout from column count
    else:
        count = len(columns)
        if width == count + 1:
            paired = False
            values = table[:, 1:]
        elif width == 2 * count:
            paired = True
            values = table[:, 1::2]
        else:
            raise SpiceDataError(
                f"{path}: {width} columns do not hold {count} vector(s) "
                f"(expected {count + 1} or {2 * count})")
        picked = list(range(count))

    # every pair must repeat the same scale
    if paired and not np.array_equal(table[:, 0::2],
                                     np.repeat(table[:, :1], width // 2, axis=1)):
        raise SpiceDataError(f"{path}: scale columns differ between vectors")

    # A breakpoint can be printed twice at the file's precision: keep the first.
    keep = np.ones(len(table), dtype=bool)
    keep[1:] = table[1:, 0] != table[:-1, 0]
    data = {"scale": table[keep, 0].copy()}
    for name, index in zip(columns, picked):
        data[name] = values[keep, index].copy()
    return data


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

_FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.()\[\]@#:-]*)\s*=\s*"
    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(log_path):
    """Return the ``name = number`` lines of an ngspice log as a dict.

    A name printed twice keeps its last value.
    """
    path = Path(log_path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: log not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def run_path(name):
    """A file of the current bench run, which lies in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceDataError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name
