# test_rule_check.py -----------------------------------------------------
# Tests of the LU.b and wide-metal spacing checks
# ------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rule_check.py"

_spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rule_check)

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
TOPMETAL2   = (134, 0)

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def write_layout(path, shapes, cell="top"):
    """Write (layer, (x1, y1, x2, y2) in um) boxes to one cell, dbu 1 nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        box = box if isinstance(box, db.DBox) else db.DBox(*box)
        top.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return str(path)


def figures(path, cell="top"):
    return rule_check.check(path, cell)[1]


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def nplus(box):
    return [(ACTIV, box)]


# ------------------------------------------------------------------------
# LU.b: reach of a substrate tie
# ------------------------------------------------------------------------

# R0, R90, R180, R270: the N+ area right of, above, left of and below the tie
DIRECTIONS = [0, 1, 2, 3]


def turned(box, rotation):
    return db.DBox(*box).transformed(db.DTrans(rotation, False, 0, 0))


def reach_layout(path, distance, rotation, tie_first):
    """Tie at x < 0, N+ area whose far edge is distance from the tie."""
    tie_box = turned((-1.0, -0.5, 0.0, 0.5), rotation)
    nplus_box = turned((distance - 0.5, -0.5, distance, 0.5), rotation)
    tie_shapes = tie(tie_box)
    nplus_shapes = nplus(nplus_box)
    shapes = tie_shapes + nplus_shapes if tie_first else nplus_shapes + tie_shapes
    return write_layout(path, shapes), nplus_box


@pytest.mark.parametrize("tie_first", [True, False])
@pytest.mark.parametrize("rotation", DIRECTIONS)
@pytest.mark.parametrize("distance, expected", [(19.995, 0), (20.0, 0), (20.005, 1)])
def test_lu_b_reach_limit(tmp_path, distance, expected, rotation, tie_first):
    path, _ = reach_layout(tmp_path / "reach.gds", distance, rotation, tie_first)
    assert figures(path)["lu_b_violations"] == expected


@pytest.mark.parametrize("rotation", DIRECTIONS)
def test_lu_b_reports_the_part_beyond(tmp_path, rotation):
    path, nplus_box = reach_layout(tmp_path / "reach.gds", 20.005, rotation, True)
    layout, cell = rule_check.read_cell(path, "top")
    area, part = rule_check.lu_b_violations(*rule_check.substrate_layers(layout, cell), 20000)[0]

    assert area.to_dtype(0.001) == nplus_box
    assert part.to_dtype(0.001) == turned((20.0, -0.5, 20.005, 0.5), rotation)


@pytest.mark.parametrize("x, y, expected", [
    (14.140, 14.140, 0),   # 19.997 um
    (14.145, 14.145, 1),   # 20.004 um
    (17.155, 10.275, 0),   # 19.997 um, between corners of a coarse disk
    (17.160, 10.280, 1),   # 20.004 um
])
def test_lu_b_diagonal_is_euclidean(tmp_path, x, y, expected):
    shapes = tie((-1.0, -1.0, 0.0, 0.0)) + nplus((x - 0.5, y - 0.5, x, y))
    assert figures(write_layout(tmp_path / "diagonal.gds", shapes))["lu_b_violations"] == expected


def test_lu_b_every_part_of_an_area(tmp_path):
    shapes = tie((-1.0, 0.0, 0.0, 1.0)) + nplus((1.0, 0.0, 25.0, 1.0))
    path = write_layout(tmp_path / "strip.gds", shapes)
    layout, cell = rule_check.read_cell(path, "top")
    area, part = rule_check.lu_b_violations(*rule_check.substrate_layers(layout, cell), 20000)[0]
    assert part.to_dtype(0.001) == db.DBox(20.0, 0.0, 25.0, 1.0)


def test_lu_b_counts_areas_without_tie(tmp_path):
    shapes = nplus((0.0, 0.0, 1.0, 1.0)) + nplus((5.0, 0.0, 6.0, 1.0)) + nplus((0.0, 5.0, 1.0, 6.0))
    assert figures(write_layout(tmp_path / "bare.gds", shapes))["lu_b_violations"] == 3


def test_lu_b_ring_tie(tmp_path):
    # N+ in the middle of a 60 um guard ring is 29 um from it
    ring = [(-30.0, -30.0, 30.0, -29.0), (-30.0, 29.0, 30.0, 30.0),
            (-30.0, -29.0, -29.0, 29.0), (29.0, -29.0, 30.0, 29.0)]
    shapes = [item for box in ring for item in tie(box)] + nplus((-0.5, -0.5, 0.5, 0.5))
    assert figures(write_layout(tmp_path / "ring.gds", shapes))["lu_b_violations"] == 1


FAR_NPLUS = (29.5, 0.0, 30.0, 1.0)


@pytest.mark.parametrize("extra, expected", [
    ([],                                          1),
    ([(NWELL, (28.0, -2.0, 32.0, 3.0))],          0),   # N+ in NWell is a well tie
    ([(NSD_BLOCK, (29.0, -1.0, 31.0, 2.0))],      0),   # nSD.block leaves no N+
    ([(PSD, (29.0, -1.0, 31.0, 2.0))],            0),   # pSD makes it P+
    ([(PWELL_BLOCK, (28.0, -2.0, 32.0, 3.0))],    0),   # no PWell there
    ([(ACTIV, (25.0, 0.0, 26.0, 1.0)),
      (PSD, (25.0, 0.0, 26.0, 1.0))],             0),   # a second tie
    ([(ACTIV, (25.0, 0.0, 26.0, 1.0)),
      (PSD, (25.0, 0.0, 26.0, 1.0)),
      (NWELL, (24.0, -1.0, 27.0, 2.0))],          1),   # P+ in NWell is no tie
    ([(ACTIV, (25.0, 0.0, 26.0, 1.0)),
      (PSD, (25.0, 0.0, 26.0, 1.0)),
      (PWELL_BLOCK, (24.0, -1.0, 27.0, 2.0))],    1),   # nor is P+ under PWell.block
])
def test_lu_b_layer_derivation(tmp_path, extra, expected):
    shapes = tie((-1.0, 0.0, 0.0, 1.0)) + nplus(FAR_NPLUS) + extra
    assert figures(write_layout(tmp_path / "derive.gds", shapes))["lu_b_violations"] == expected


@pytest.mark.parametrize("digisub, expected", [
    ((-5.0, -5.0, 0.5, 5.0), 0),
    ((-5.0, -5.0, 0.0, 5.0), 1),   # the 1 nm cut takes the tie edge back
])
def test_lu_b_digisub_outline(tmp_path, digisub, expected):
    shapes = tie((-1.0, 0.0, 0.0, 1.0)) + nplus((19.5, 0.0, 20.0, 1.0)) + [((60, 0), digisub)]
    assert figures(write_layout(tmp_path / "digisub.gds", shapes))["lu_b_violations"] == expected


# ------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------

def two_lines(path, layer, width, space, run, neighbour=None, length=None, extra=()):
    """A line of width beside a neighbour, the two overlapping over run."""
    neighbour = width if neighbour is None else neighbour
    length = run + 2.0 if length is None else length
    right = width + space
    shapes = [(layer, (0.0, 0.0, width, length)),
              (layer, (right, length - run, right + neighbour, 2 * length - run))]
    return write_layout(path, shapes + list(extra))


def space_figures(path):
    return {name: value for name, value in figures(path).items() if name.endswith("space_violations")}


@pytest.mark.parametrize("space, expected", [(0.215, 1), (0.220, 0)])
def test_metal1_wide_space(tmp_path, space, expected):
    path = two_lines(tmp_path / "m1.gds", METAL1, 0.305, space, 2.0, neighbour=0.16)
    found = space_figures(path)
    assert found["metal1_space_violations"] == expected
    assert found["wide_metal_space_violations"] == expected


def test_metal1_narrow_line_at_wide_space(tmp_path):
    path = two_lines(tmp_path / "m1.gds", METAL1, 0.300, 0.18, 5.0, neighbour=0.300)
    assert figures(path)["metal1_space_violations"] == 0


def test_metal1_marker(tmp_path):
    path = two_lines(tmp_path / "m1.gds", METAL1, 0.305, 0.215, 1.5, neighbour=0.16, length=4.0)
    layout, cell = rule_check.read_cell(path, "top")
    metal = rule_check.flat_region(layout, cell, METAL1)
    [(box, smallest, rules)] = rule_check.wide_space_violations(layout, metal, rule_check.METALS[0][3])

    assert box.to_dtype(0.001) == db.DBox(0.305, 2.5, 0.520, 4.0)
    assert smallest == 215
    assert rules == ["M1.e"]


def test_two_wide_lines_are_one_gap(tmp_path):
    path = two_lines(tmp_path / "m1.gds", METAL1, 0.305, 0.215, 2.0, neighbour=0.305)
    assert figures(path)["metal1_space_violations"] == 1


def test_jogged_neighbour_is_one_gap(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.305, 3.0)),
              (METAL1, (0.505, 0.0, 0.665, 1.5)),
              (METAL1, (0.520, 1.5, 0.680, 3.0))]
    path = write_layout(tmp_path / "m1.gds", shapes)
    layout, cell = rule_check.read_cell(path, "top")
    metal = rule_check.flat_region(layout, cell, METAL1)
    [(box, smallest, rules)] = rule_check.wide_space_violations(layout, metal, rule_check.METALS[0][3])

    assert box.to_dtype(0.001) == db.DBox(0.305, 0.0, 0.520, 3.0)
    assert smallest == 200


def test_gaps_on_both_sides(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.16, 3.0)),
              (METAL1, (0.375, 0.0, 0.68, 3.0)),
              (METAL1, (0.895, 0.0, 1.055, 3.0))]
    assert figures(write_layout(tmp_path / "m1.gds", shapes))["metal1_space_violations"] == 2


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.005, 1)])
@pytest.mark.parametrize("widths", [(0.305, 0.16), (0.16, 0.305), (0.305, 0.305)])
def test_metal1_run(tmp_path, run, expected, widths):
    path = two_lines(tmp_path / "m1.gds", METAL1, widths[0], 0.215, run, neighbour=widths[1])
    assert figures(path)["metal1_space_violations"] == expected


METALN = [("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)), ("metal5", (67, 0))]


@pytest.mark.parametrize("name, layer", METALN)
@pytest.mark.parametrize("width, space, expected", [
    (0.395, 0.235, 1),
    (0.395, 0.240, 0),
    (0.390, 0.235, 0),
    (0.305, 0.215, 0),   # wide on Metal1 only
])
def test_metaln_wide_space(tmp_path, name, layer, width, space, expected):
    path = two_lines(tmp_path / "mn.gds", layer, width, space, 2.0, neighbour=0.2)
    found = space_figures(path)
    assert found[f"{name}_space_violations"] == expected
    assert found["wide_metal_space_violations"] == expected


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), ((30, 0), "M3.f")])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.005, 0.595, 10.005, 1),
    (10.005, 0.600, 10.005, 0),
    (10.000, 0.595, 10.005, 0),
    (10.005, 0.595, 10.000, 0),
])
def test_very_wide_space(tmp_path, layer, rule, width, space, run, expected):
    path = two_lines(tmp_path / "wide.gds", layer, width, space, run, neighbour=1.0)
    layout, cell = rule_check.read_cell(path, "top")
    tiers = next(tiers for _, _, spec, tiers in rule_check.METALS if spec == layer)
    found = rule_check.wide_space_violations(layout, rule_check.flat_region(layout, cell, layer), tiers)

    assert len(found) == expected
    if expected:
        assert found[0][1:] == (595, [rule])


def test_both_tiers_are_one_gap(tmp_path):
    path = two_lines(tmp_path / "wide.gds", METAL1, 10.005, 0.215, 10.005, neighbour=1.0)
    layout, cell = rule_check.read_cell(path, "top")
    found = rule_check.wide_space_violations(layout, rule_check.flat_region(layout, cell, METAL1),
                                             rule_check.METALS[0][3])
    assert [item[1:] for item in found] == [(215, ["M1.e", "M1.f"])]


@pytest.mark.parametrize("width, space, run, expected", [
    (5.005, 4.995, 50.005, 1),
    (5.005, 5.000, 50.005, 0),
    (5.000, 4.995, 50.005, 0),
    (5.005, 4.995, 50.000, 0),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, expected):
    path = two_lines(tmp_path / "tm2.gds", TOPMETAL2, width, space, run, neighbour=2.0)
    found = space_figures(path)
    assert found["topmetal2_space_violations"] == expected
    assert found["wide_metal_space_violations"] == expected


def test_topmetal2_inductor_is_not_wide(tmp_path):
    path = two_lines(tmp_path / "tm2.gds", TOPMETAL2, 5.005, 4.995, 50.005, neighbour=2.0,
                     extra=[(IND, (-1.0, -1.0, 6.0, 60.0))])
    assert figures(path)["topmetal2_space_violations"] == 0


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def printed_figures(stdout):
    return {match[1]: int(match[2]) for match in map(FIGURE.match, stdout.splitlines()) if match}


def test_prints_figures(tmp_path):
    shapes = (tie((-1.0, -0.5, 0.0, 0.5)) + nplus((19.505, -0.5, 20.005, 0.5))
              + [(METAL1, (0.0, 5.0, 0.305, 7.0)), (METAL1, (0.52, 5.0, 0.68, 7.0))])
    result = run_script(write_layout(tmp_path / "both.gds", shapes), "top")

    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == {
        "lu_b_violations":             1,
        "metal1_space_violations":     1,
        "metal2_space_violations":     0,
        "metal3_space_violations":     0,
        "metal4_space_violations":     0,
        "metal5_space_violations":     0,
        "topmetal2_space_violations":  0,
        "wide_metal_space_violations": 1,
    }
    described = [line for line in result.stdout.splitlines() if not FIGURE.match(line)]
    assert any(line.startswith("LU.b:") and "(20.000, -0.500)..(20.005, 0.500)" in line for line in described)
    assert any(line.startswith("Metal1:") and "0.215 um" in line for line in described)
    assert all(" = " not in line for line in described)


def test_reads_oasis(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 0.305, 2.0)), (METAL1, (0.52, 0.0, 0.68, 2.0))]
    result = run_script(write_layout(tmp_path / "m1.oas", shapes), "top")
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["metal1_space_violations"] == 1


@pytest.mark.parametrize("content, message", [
    (None,                                 "no such file"),
    (b"",                                  "not a readable"),
    (b"\x00\x06\x00\x02\x00\x07" * 4,      "not a readable"),
    (b"LU.b passes\n",                     "not a readable"),
])
def test_unreadable_file_fails(tmp_path, content, message):
    path = tmp_path / "chip.gds"
    if content is not None:
        path.write_bytes(content)
    result = run_script(path, "top")

    assert result.returncode != 0
    assert message in result.stderr
    assert printed_figures(result.stdout) == {}


def test_missing_cell_fails(tmp_path):
    path = write_layout(tmp_path / "m1.gds", [(METAL1, (0.0, 0.0, 1.0, 1.0))])
    result = run_script(path, "nokit_top")
    assert result.returncode != 0
    assert "no cell named 'nokit_top'" in result.stderr
    assert printed_figures(result.stdout) == {}


def test_layout_without_rule_layers_fails(tmp_path):
    # GatPoly, Cont and TopMetal1 only
    shapes = [((5, 0), (0.0, 0.0, 1.0, 1.0)), ((6, 0), (0.0, 0.0, 0.16, 0.16)),
              ((126, 0), (0.0, 0.0, 5.0, 5.0))]
    result = run_script(write_layout(tmp_path / "other.gds", shapes), "top")
    assert result.returncode != 0
    assert "no Activ" in result.stderr
    assert printed_figures(result.stdout) == {}


def test_usage():
    result = run_script()
    assert result.returncode != 0
    assert "usage" in result.stderr
