#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rule_check.py  latch-up and wide-metal spacing rules on a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
LU_B_REACH   = 20.0
CIRCLE_SIDES = 128
PLACES_SHOWN = 3
GDS_HEADER   = b"\x00\x06\x00\x02"

SpaceRule = namedtuple("SpaceRule", "name kit_rule layer space width run")

# space, wider than and run above in um
SPACE_RULES = [
    SpaceRule("metal1_wide_space",         "M1.e",   METAL1,    0.22,  0.30,  1.0),
    SpaceRule("metal1_very_wide_space",    "M1.f",   METAL1,    0.60, 10.0,  10.0),
    SpaceRule("metal2_wide_space",         "M2.e",   METAL2,    0.24,  0.39,  1.0),
    SpaceRule("metal2_very_wide_space",    "M2.f",   METAL2,    0.60, 10.0,  10.0),
    SpaceRule("metal3_wide_space",         "M3.e",   METAL3,    0.24,  0.39,  1.0),
    SpaceRule("metal3_very_wide_space",    "M3.f",   METAL3,    0.60, 10.0,  10.0),
    SpaceRule("metal4_wide_space",         "M4.e",   METAL4,    0.24,  0.39,  1.0),
    SpaceRule("metal4_very_wide_space",    "M4.f",   METAL4,    0.60, 10.0,  10.0),
    SpaceRule("metal5_wide_space",         "M5.e",   METAL5,    0.24,  0.39,  1.0),
    SpaceRule("metal5_very_wide_space",    "M5.f",   METAL5,    0.60, 10.0,  10.0),
    SpaceRule("topmetal2_wide_space",      "TM2.bR", TOPMETAL2, 5.00,  5.0,  50.0),
]


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise InputError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def place(self, box):
        center = box.center()
        return f"({center.x * self.layout.dbu:.3f}, {center.y * self.layout.dbu:.3f})"


# ----------------------------------------------------------------------------
# LU.b substrate tie reach
# ----------------------------------------------------------------------------
def circle(radius):
    # Vertices are truncated toward the center, so the polygon never reaches
    # past the radius and a point beyond it is always flagged.
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(shapes):
    # Well and diffusion derivations as in the kit's deck
    chip = db.Region(shapes.cell.bbox())
    digisub = shapes(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - shapes(PWELL_BLOCK) - shapes(NWELL) - digisub_gap

    activ = shapes(ACTIV)
    psd = shapes(PSD)
    nactiv = activ - (psd + shapes(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nplus = nactiv & pwell
    if nplus.is_empty():
        return [], "no N+ area outside a well"

    # The kit flags only N+ areas that lie wholly out of reach. Here any part
    # of an area beyond 20 um counts, which is the stricter reading.
    reach = ptap.minkowski_sum(circle(shapes.dbu(LU_B_REACH)))
    far = nplus - reach
    return [(far & db.Region(area)).bbox() for area in nplus.interacting(far).each()], ""


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_space(shapes, rule):
    metal = shapes(rule.layer)
    reference = metal
    if rule.layer == TOPMETAL2:
        # TM2.bR does not treat TopMetal2 inside an inductor (IND) as a wide line
        reference = metal - shapes(IND)
    half = shapes.dbu(rule.width / 2)
    wide = reference.sized(-half).sized(half)

    # Shielding is off because two wide lines facing each other shield
    # themselves in a two-layer check and are otherwise missed.
    pairs = metal.separation_check(wide, shapes.dbu(rule.space), False, db.Region.Projection,
                                   None, shapes.dbu(rule.run) + 1, None, False)
    return [polygon.bbox() for polygon in pairs.polygons().merged().each()]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    shapes = Shapes(layout, cell)

    needed = [ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK, DIGISUB]
    needed += sorted({rule.layer for rule in SPACE_RULES})
    if all(shapes(layer).is_empty() for layer in needed):
        raise InputError(f"cell {cell.name} holds no shapes on any layer these rules read")

    boxes, note = lu_b(shapes)
    found = [("lu_b", "LU.b", boxes, note)]
    for rule in SPACE_RULES:
        found.append((rule.name, rule.kit_rule, wide_space(shapes, rule), ""))

    results = []
    for name, kit_rule, boxes, note in found:
        places = [shapes.place(box) for box in boxes[:PLACES_SHOWN]]
        results.append((name, kit_rule, len(boxes), places, note))
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        cell_name, results = check(args.gds, args.cell)
    except InputError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    print(f"{'cell':<40} = {cell_name}")
    for name, kit_rule, count, places, note in results:
        line = f"{name + '_violations':<40} = {count:<4} [{kit_rule}]"
        if note:
            line += f"  ({note})"
        if places:
            line += "  at " + " ".join(places)
        print(line)
    return 1 if any(count for _, _, count, _, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
