# rule_check.py ----------------------------------------------------------
# Latch-up tie reach and wide-metal spacing
# ------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------
# Layers and rule values
# ------------------------------------------------------------------------

# GDS layers, from the kit's sg13g2.lyp
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

# LU.b of the IHP-SG13G2 DRC rule deck
LU_B_REACH = 20.0

# Wide-line tiers from the same deck's M1.e/f, Mn.e/f and TM2.bR:
# rule, wider than (um), run above (um), space (um)
METALS = [
    ("metal1",    "Metal1",    (8, 0),   [("M1.e",   0.30,  1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    ("metal2",    "Metal2",    (10, 0),  [("M2.e",   0.39,  1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)]),
    ("metal3",    "Metal3",    (30, 0),  [("M3.e",   0.39,  1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)]),
    ("metal4",    "Metal4",    (50, 0),  [("M4.e",   0.39,  1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)]),
    ("metal5",    "Metal5",    (67, 0),  [("M5.e",   0.39,  1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)]),
    ("topmetal2", "TopMetal2", (134, 0), [("TM2.bR", 5.0,  50.0, 5.00)]),
]

# The disk is a 256-gon with its corners on the reach circle, so it is
# exact along x and y and at most 2 nm short on a diagonal.
DISK_CORNERS = 256


class RuleCheckError(Exception):
    pass


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def read_cell(path, cell_name):
    """Return (layout, cell) of a GDS or OASIS file."""
    if not os.path.isfile(path):
        raise RuleCheckError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise RuleCheckError(f"{path}: not a readable GDS or OASIS file ({reason})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleCheckError(f"{path}: no cell named {cell_name!r}")
    return layout, cell


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def box_text(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})..({box.right:.3f}, {box.top:.3f}) um"


# ------------------------------------------------------------------------
# LU.b: N+ Activ in PWell within reach of a substrate tie
# ------------------------------------------------------------------------

def substrate_layers(layout, cell):
    """Return (N+ Activ in PWell, substrate ties) by the deck's common
    derivations nact_fet and ptap; a ptap needs no Cont there."""
    def region(spec):
        return flat_region(layout, cell, spec)

    # The deck cuts PWell along the DigiSub outline with a 1 nm ring; keep
    # the cut so that a tie crossing the outline splits the same way.
    digisub = region(DIGISUB)
    digisub_ring = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = db.Region(cell.bbox()) - region(PWELL_BLOCK) - region(NWELL) - digisub_ring

    # N+ and P+ Activ
    activ = region(ACTIV)
    psd = region(PSD)
    nactiv = activ - (psd + region(NSD_BLOCK))
    pactiv = activ & psd

    return nactiv & pwell, pactiv & pwell


def reach_disk(radius):
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_CORNERS)),
                        round(radius * math.sin(2 * math.pi * k / DISK_CORNERS)))
               for k in range(DISK_CORNERS)]
    return db.Polygon(corners)


def lu_b_violations(nplus, ties, reach):
    """Return (N+ area box, box of its part beyond reach) for each failing area."""
    if nplus.is_empty():
        return []

    # Flag the part beyond reach, since the rule holds for every portion of
    # an area; the deck passes any area that touches the reach at all.
    covered = ties.minkowski_sum(reach_disk(reach)) if not ties.is_empty() else db.Region()
    beyond = nplus - covered

    found = []
    for area in nplus.overlapping(beyond).each():
        part = beyond & db.Region(area)
        found.append((area.bbox(), part.bbox()))
    return sorted(found, key=lambda item: (item[0].left, item[0].bottom))


# ------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------

def wide_pairs(metal, wide_source, width, run, space):
    """Edge pairs closer than space beside lines wider than width, over run."""
    wide = wide_source.sized(-(width // 2)).sized(width // 2)
    narrow = metal - wide

    # Check the wide part against the narrow rest and against itself. Checked
    # against the whole layer, its own coincident edges shield the gap and
    # two wide lines are never reported.
    projection = db.Region.Projection
    beside = wide.separation_check(narrow, space, False, projection, None, run + 1, None)
    between = wide.space_check(space, False, projection, None, run + 1, None)
    return beside + between


def wide_space_violations(layout, metal, tiers, exclude=None):
    """Return (marker box, smallest space in dbu, failed rules) per merged gap."""
    wide_source = metal - exclude if exclude is not None else metal

    hits = []
    markers = db.Region()
    for rule, width, run, space in tiers:
        pairs = wide_pairs(metal, wide_source, to_dbu(layout, width), to_dbu(layout, run),
                           to_dbu(layout, space))
        for pair in pairs.each():
            hits.append((rule, pair))
            markers.insert(pair.polygon(0))

    # One gap gives a pair from each side and one per tier, so count the
    # merged gap rather than the pairs.
    found = []
    for marker in markers.merged().each():
        inside = [(rule, pair) for rule, pair in hits if marker.inside(pair.bbox().center())]
        rules = sorted({rule for rule, _ in inside})
        smallest = min(pair.distance() for _, pair in inside)
        found.append((marker.bbox(), smallest, rules))
    return sorted(found, key=lambda item: (item[0].left, item[0].bottom))


# ------------------------------------------------------------------------
# Check and report
# ------------------------------------------------------------------------

def check(path, cell_name):
    """Return (report lines, figures) for one cell of a layout file."""
    layout, cell = read_cell(path, cell_name)

    # Layers to judge
    metals = [(name, label, flat_region(layout, cell, spec), tiers)
              for name, label, spec, tiers in METALS]
    has_activ = not flat_region(layout, cell, ACTIV).is_empty()
    if not has_activ and all(metal.is_empty() for _, _, metal, _ in metals):
        raise RuleCheckError(f"{path}: cell {cell_name!r} has no Activ and no "
                             "Metal1-5 or TopMetal2 shapes to judge")

    lines = []
    figures = {}

    # LU.b
    nplus, ties = substrate_layers(layout, cell)
    if nplus.is_empty():
        lines.append("LU.b: no N+ Activ in PWell to judge")
    lu_b = lu_b_violations(nplus, ties, to_dbu(layout, LU_B_REACH))
    for area, part in lu_b:
        lines.append(f"LU.b: N+ area {box_text(layout, area)} is over {LU_B_REACH:g} um "
                     f"from a substrate tie in {box_text(layout, part)}")
    figures["lu_b_violations"] = len(lu_b)

    # Wide-metal spacing
    absent = [label for _, label, metal, _ in metals if metal.is_empty()]
    if absent:
        lines.append("wide-metal spacing: no shapes on " + ", ".join(absent))
    total = 0
    for name, label, metal, tiers in metals:
        exclude = flat_region(layout, cell, IND) if name == "topmetal2" else None
        found = wide_space_violations(layout, metal, tiers, exclude)
        for box, smallest, rules in found:
            lines.append(f"{label}: space {smallest * layout.dbu:.3f} um beside a wide line "
                         f"at {box_text(layout, box)} breaks {', '.join(rules)}")
        figures[f"{name}_space_violations"] = len(found)
        total += len(found)
    figures["wide_metal_space_violations"] = total

    return lines, figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/rule_check.py LAYOUT.gds CELL", file=sys.stderr)
        return 2

    try:
        lines, figures = check(argv[0], argv[1])
    except RuleCheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
