# ----------------------------------------------------------------------------
# test_rule_check.py  tests of the layout rule measure
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rule_check

SCRIPT = Path(rule_check.__file__)

ACTIV     = (1, 0)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

RULES = [rule.name for rule in rule_check.SPACE_RULES] + ["lu_b"]


# ----------------------------------------------------------------------------
# Layout builders (um)
# ----------------------------------------------------------------------------
def write_gds(path, shapes, cell="TOP", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for index, (child_shapes, offsets) in enumerate(children):
        child = layout.create_cell(f"CHILD{index}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(layer, width, space, run, y=0.0, narrow=0.2):
    return [(layer, (0, y, run, y + width)),
            (layer, (0, y + width + space, run, y + width + space + narrow))]


def run_check(capsys, path, *options):
    code = rule_check.main([str(path), *options])
    out, err = capsys.readouterr()
    counts = {name: int(value)
              for name, value in re.findall(r"^(\w+)_violations\s+= (\d+)", out, re.M)}
    return code, counts, out, err


# ----------------------------------------------------------------------------
# Clean layout
# ----------------------------------------------------------------------------
def test_clean_layout_passes(capsys, tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 10, 2) + nplus(100, 0, 102, 2)
    shapes += [(NWELL, (98, -2, 104, 4))]
    shapes += lines(METAL1, 0.31, 0.22, 5, y=10, narrow=0.16)
    shapes += lines(METAL1, 10.5, 0.60, 12, y=20)
    for index, layer in enumerate([METAL2, METAL3, METAL4, METAL5]):
        shapes += lines(layer, 0.40, 0.24, 5, y=40 + 20 * index)
        shapes += lines(layer, 10.5, 0.60, 12, y=50 + 20 * index)
    shapes += lines(TOPMETAL2, 5.5, 5.0, 60, y=150, narrow=2.0)

    code, counts, out, _ = run_check(capsys, write_gds(tmp_path / "clean.gds", shapes))
    assert code == 0, out
    assert counts == {name: 0 for name in RULES}
    assert "no N+ area" not in out


def test_no_n_plus_passes_and_says_so(capsys, tmp_path):
    path = write_gds(tmp_path / "metal.gds", lines(METAL1, 0.31, 0.30, 5))
    code, counts, out, _ = run_check(capsys, path)
    assert code == 0
    assert counts["lu_b"] == 0
    assert re.search(r"^lu_b_violations\s+= 0 .*\(no N\+ area outside a well\)", out, re.M)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("box, expected", [
    ((19.5, 0, 20.0, 1), 0),        # far edge 19 um from the tie
    ((20.5, 0, 22.0, 1), 1),        # near edge 19.5 um, far edge 21 um
    ((14.0, 0, 22.0, 1), 1),        # partly within reach
    ((14.2, 14.2, 14.7, 14.7), 0),  # diagonal, far corner 19.4 um
    ((15.5, 15.5, 16.0, 16.0), 1),  # diagonal, 20.5 um to 21.2 um
])
def test_lu_b_reach(capsys, tmp_path, box, expected):
    path = write_gds(tmp_path / "lu_b.gds", tie(0, 0) + nplus(*box))
    code, counts, out, _ = run_check(capsys, path)
    assert counts["lu_b"] == expected, out
    assert code == (1 if expected else 0)


def test_lu_b_counts_planted_areas(capsys, tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 8, 1) + nplus(0, 40, 3, 41)
    shapes += [(NWELL, (40, -5, 60, 10))] + nplus(45, 0, 50, 1)
    children = [(nplus(0, 0, 2, 1), [(-40, 0), (0, -40)])]
    code, counts, out, _ = run_check(capsys, write_gds(tmp_path / "lu_b.gds", shapes,
                                                       children=children))
    assert code == 1
    assert counts["lu_b"] == 3, out
    assert all(counts[name] == 0 for name in RULES if name != "lu_b")
    for place in ["(1.500, 40.500)", "(-39.000, 0.500)", "(1.000, -39.500)"]:
        assert place in out


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
SPACE_CASES = [
    ("metal1_wide_space",      METAL1,    0.31, 0.21, 0.23, 2),
    ("metal2_wide_space",      METAL2,    0.40, 0.23, 0.25, 2),
    ("metal3_wide_space",      METAL3,    0.40, 0.23, 0.25, 2),
    ("metal4_wide_space",      METAL4,    0.40, 0.23, 0.25, 2),
    ("metal5_wide_space",      METAL5,    0.40, 0.23, 0.25, 2),
    ("metal1_very_wide_space", METAL1,   10.5,  0.59, 0.61, 12),
    ("metal2_very_wide_space", METAL2,   10.5,  0.59, 0.61, 12),
    ("metal5_very_wide_space", METAL5,   10.5,  0.59, 0.61, 12),
    ("topmetal2_wide_space",   TOPMETAL2, 5.5,  4.9,  5.1,  60),
]


@pytest.mark.parametrize("name, layer, width, fail, clear, run", SPACE_CASES)
def test_wide_space(capsys, tmp_path, name, layer, width, fail, clear, run):
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    pitch = 3 * (width + fail + narrow)
    planted = lines(layer, width, fail, run, narrow=narrow)
    planted += lines(layer, width, fail, run, y=pitch, narrow=narrow)
    code, counts, out, _ = run_check(capsys, write_gds(tmp_path / "fail.gds", planted))
    assert code == 1
    assert counts[name] == 2, out
    assert all(counts[other] == 0 for other in RULES if other != name), out

    path = write_gds(tmp_path / "pass.gds", lines(layer, width, clear, run, narrow=narrow))
    code, counts, out, _ = run_check(capsys, path)
    assert code == 0, out


def test_two_wide_lines_facing(capsys, tmp_path):
    path = write_gds(tmp_path / "wide.gds", lines(METAL1, 0.31, 0.21, 2, narrow=0.31))
    code, counts, out, _ = run_check(capsys, path)
    assert counts["metal1_wide_space"] == 1, out


def test_inductor_is_not_a_wide_line(capsys, tmp_path):
    shapes = lines(TOPMETAL2, 5.5, 4.9, 60, narrow=2.0) + [(IND, (-1, -1, 61, 6))]
    code, counts, out, _ = run_check(capsys, write_gds(tmp_path / "ind.gds", shapes))
    assert code == 0, out


@pytest.mark.parametrize("layer, width, space, run, expected", [
    (METAL1,    0.31, 0.21, 0.9,  0),
    (METAL1,    0.31, 0.21, 1.0,  0),
    (METAL1,    0.31, 0.21, 1.1,  1),
    (METAL1,    0.30, 0.21, 2.0,  0),  # not wider than 0.3 um
    (METAL2,    0.39, 0.23, 2.0,  0),  # not wider than 0.39 um
    (METAL2,    0.40, 0.23, 0.9,  0),
    (TOPMETAL2, 5.5,  4.9,  49.0, 0),
    (TOPMETAL2, 5.0,  4.9,  60.0, 0),  # not wider than 5 um
])
def test_wide_space_limits(capsys, tmp_path, layer, width, space, run, expected):
    # A long wide line with a short neighbour centred beside it
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    top = width + space
    shapes = [(layer, (-20, 0, 80, width)), (layer, (10, top, 10 + run, top + narrow))]
    code, counts, out, _ = run_check(capsys, write_gds(tmp_path / "run.gds", shapes))
    assert sum(counts.values()) == expected, out
    assert code == (1 if expected else 0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(capsys, tmp_path):
    code, _, out, err = run_check(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in err
    assert "_violations" not in out


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_file_fails(capsys, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, _, out, err = run_check(capsys, path)
    assert code == 2
    assert err
    assert "_violations" not in out


def test_missing_cell_fails(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", lines(METAL1, 0.31, 0.30, 5))
    code, _, _, err = run_check(capsys, path, "--cell", "OTHER")
    assert code == 2
    assert "no cell OTHER" in err


def test_unread_layers_fail(capsys, tmp_path):
    path = write_gds(tmp_path / "other.gds", [((99, 0), (0, 0, 5, 5))])
    code, _, _, err = run_check(capsys, path)
    assert code == 2
    assert "no shapes" in err


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line(tmp_path):
    path = write_gds(tmp_path / "cli.gds", lines(METAL2, 0.40, 0.23, 2))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", "TOP"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert re.search(r"^metal2_wide_space_violations\s+= 1 .*\[M2\.e\]  at \(1\.000, 0\.515\)$",
                     result.stdout, re.M)
