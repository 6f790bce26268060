import math
import tomllib
from itertools import combinations
from pathlib import Path

import gdstk
import pytest

from hunt.kit import HuntError
from hunt.compiler import resistor
from hunt.compiler import rules as r
from hunt.compiler import samples
from layout_shapes import boxes, covered

LIBRARY = Path(__file__).parent.parent / "designs" / "samples" / "library.toml"
SIGNOFF = Path(__file__).parent.parent / "signoff" / "samples.toml"
CELLS = ["sample_rnd_w0p42_l2p1_s1", "sample_rnd_w1_l31p7_s4", "sample_rnd_w1_l31p7_s1_h3"]
MODEL = "sky130_fd_pr__res_generic_nd"

REFUSED = [
    ((0.415, 2.1, 1), "W = 0.415 um is below the kit's 0.42 um for " + MODEL),
    ((0.422, 2.1, 1), "W of 0.422 um is off the 5 nm grid"),
    ((0.42, 2.102, 1), "L of 2.102 um is off the 5 nm grid"),
    ((0.42, 2.1, 0), "segments = 0: a resistor needs at least one segment"),
    ((0.42, 2.1, -1), "segments = -1: a resistor needs at least one segment"),
    ((0.42, 8.405, 2), "L = 8.405 um does not split into 2 segments on the 5 nm grid"),
    ((0.42, 31.7, 3), "L = 31.7 um does not split into 3 segments on the 5 nm grid"),
    ((0.42, 8.38, 4), "L = 8.38 um in 4 segments is 2.095 um a segment, below the kit's 2.1 um"),
    ((0.42, 2.095, 1), "L = 2.095 um in 1 segments is 2.095 um a segment, below the kit's 2.1 um"),
    ((0.42, 2.1, 1.0), "segments must be a whole number, not 1.0"),
    ((0.42, 2.1, True), "segments must be a whole number, not True"),
    (("0.42", 2.1, 1), "W must be a number of um, not '0.42'"),
    ((0.42, math.nan, 1), "L must be a number of um, not nan"),
    ((0.42, 2.1, 1, "VSS", 0), "head_rows = 0: a head takes 1 to 4 rows of contacts"),
    ((0.42, 2.1, 1, "VSS", 5), "head_rows = 5: a head takes 1 to 4 rows of contacts"),
    ((0.42, 2.1, 1, "VSS", 2.0), "head_rows must be a whole number, not 2.0"),
    ((0.42, 2.1, 1, "VSS", True), "head_rows must be a whole number, not True"),
    ((0.42, 2.1, 1, "VSS", 1, 2), "dummies must be 0 or 1 dummy segments at each side, not 2"),
    ((0.42, 2.1, 1, "VSS", 1, -1), "dummies must be 0 or 1 dummy segments at each side, not -1"),
    ((0.42, 2.1, 1, "VSS", 1, True), "dummies must be 0 or 1 dummy segments at each side, not True"),
]

ACCEPTED = [
    ((0.42, 2.1, 1), 420, 2100),
    ((0.42, 8.4, 4), 420, 2100),
    ((0.42, 8.41, 2), 420, 4205),
    ((1.0, 31.7, 4), 1000, 7925),
]

# straight, odd with dummies, even with dummies, both sides
SHAPES = [((0.42, 2.1, 1), side) for side in ("top", "bottom")] + \
         [((0.42, 6.3, 3), side) for side in ("top", "bottom")] + \
         [((1.0, 31.7, 4), side) for side in ("top", "bottom")] + \
         [((1.0, 31.7, 1, "VSS", 3, 1), side) for side in ("top", "bottom")] + \
         [((0.42, 4.2, 2, "VSS", 4, 0), "top")] + \
         [((0.42, 4.2, 2), "top")]


def labels(cell):
    return sorted((label.text, (label.layer, label.texttype)) for label in cell.labels)


# CHECK

@pytest.mark.parametrize("args, message", REFUSED)
def test_refused_with_a_clear_error(args, message):
    with pytest.raises(HuntError) as error:
        resistor.check("sample_rnd", *args)
    assert message in str(error.value)


@pytest.mark.parametrize("args, width, piece", ACCEPTED)
def test_limits_accepted_in_nm(args, width, piece):
    checked = resistor.check("sample_rnd", *args)
    assert (checked.width, checked.segment_length) == (width, piece)
    assert checked.length == piece * args[2]
    assert checked.ring == "VSS"


def test_checked_resistor_is_frozen():
    checked = resistor.check("sample_rnd", 1.0, 31.7, 4)
    with pytest.raises(AttributeError):
        checked.width = 500


# LAYOUT

@pytest.mark.parametrize("args, side", SHAPES)
def test_marker_lies_on_n_diffusion_over_every_segment_and_dummy(args, side):
    checked = resistor.check("sample_rnd", *args)
    cell = resistor.build(checked, side).cell
    markers = boxes(cell, r.DIFFRES)
    assert len(markers) == checked.segments + 2 * checked.dummies
    for x0, y0, x1, y1 in markers:
        assert covered(cell, r.DIFF, (x0, y0, x1, y1))
        assert covered(cell, r.NSDM, (x0, y0, x1, y1))
    assert not boxes(cell, r.POLY)
    assert not boxes(cell, r.MET2)


@pytest.mark.parametrize("args, side", SHAPES)
def test_exits_meet_the_part_contract(args, side):
    checked = resistor.check("sample_rnd", *args)
    part = resistor.build(checked, side)
    assert part.ports == ("A", "B", "VSS")
    assert [item.port for item in part.exits] == ["A", "B", "VSS"]
    # the ring's implant reaches past the box, as an array's does
    drawn = [box for polygon in part.cell.polygons if (polygon.layer, polygon.datatype) != r.PSDM
             for box in [polygon.bounding_box()]]
    extent = (min(box[0][0] for box in drawn), min(box[0][1] for box in drawn),
              max(box[1][0] for box in drawn), max(box[1][1] for box in drawn))
    assert tuple(int(round(value * 1000)) for value in extent) == part.box
    for item in part.exits:
        assert (item.layer, item.side) == ("met1", side)
        assert item.x % r.GRID == 0 and item.y % r.GRID == 0
        wide = (item.x - r.VIA_1A // 2 - r.VIA_5A, item.y - r.VIA_1A // 2 - r.VIA_4A,
                item.x + r.VIA_1A // 2 + r.VIA_5A, item.y + r.VIA_1A // 2 + r.VIA_4A)
        tall = (item.x - r.VIA_1A // 2 - r.VIA_4A, item.y - r.VIA_1A // 2 - r.VIA_5A,
                item.x + r.VIA_1A // 2 + r.VIA_4A, item.y + r.VIA_1A // 2 + r.VIA_5A)
        assert covered(part.cell, r.MET1, wide) or covered(part.cell, r.MET1, tall), item
    for first, second in combinations(part.exits, 2):
        assert abs(first.x - second.x) >= 1000, (first, second)


def test_ring_net_is_the_body_net():
    checked = resistor.check("sample_rnd", 1.0, 31.7, 4, ring="AGND")
    part = resistor.build(checked)
    assert part.ports == ("A", "B", "AGND")
    assert part.exits[-1].port == "AGND"
    assert ("AGND", r.MET1_LABEL) in labels(part.cell)


def test_labels_only_when_asked():
    checked = resistor.check("sample_rnd", 0.42, 2.1, 1)
    assert labels(resistor.build(checked, labels=True).cell) == [
        ("A", r.MET1_LABEL), ("B", r.MET1_LABEL), ("VSS", r.MET1_LABEL)]
    bare = resistor.build(checked, labels=False).cell
    assert labels(bare) == []
    assert not boxes(bare, r.MET1_PIN)


def test_unknown_side_refused():
    checked = resistor.check("sample_rnd", 0.42, 2.1, 1)
    with pytest.raises(HuntError, match="exits to the left, use top or bottom"):
        resistor.build(checked, side="left")


@pytest.mark.parametrize("segments, dummies, expected", [(1, None, 0), (2, None, 1), (1, 1, 1), (4, 0, 0)])
def test_dummies_follow_the_fold_unless_told(segments, dummies, expected):
    assert resistor.check("sample_rnd", 0.42, 2.1 * segments, segments, dummies=dummies).dummies == expected


@pytest.mark.parametrize("rows", [1, 2, 3, 4])
def test_each_head_has_its_rows_of_contacts_on_diffusion(rows):
    checked = resistor.check("sample_rnd", 1.0, 31.7, 1, head_rows=rows, dummies=1)
    cell = resistor.build(checked).cell
    markers = boxes(cell, r.DIFFRES)
    active = [box for box in markers if box[0] == resistor.plan(checked).columns[1]]
    assert len(active) == 1
    x0, y0, x1, y1 = active[0]
    assert y1 - y0 == 31700
    low, high = resistor.plan(checked).diff_y
    inside = lambda box: x0 <= box[0] and box[2] <= x1 and low <= box[1] and box[3] <= high
    licons = [box for box in boxes(cell, r.LICON) if inside(box)]
    # three licons across 1 um (0.88 um inside the diffusion's enclosure), in rows, at both heads
    heads = {}
    for box in licons:
        heads.setdefault(box[1] < y0, set()).add(box[1])
    assert [len(heads[end]) for end in (True, False)] == [rows, rows]
    assert len({box[0] for box in licons}) == 3
    assert len(licons) == 2 * 3 * rows
    for box in licons:
        assert covered(cell, r.DIFF, box)
        assert box[3] <= y0 or box[1] >= y1      # never under the body's marker
    mcons = [box for box in boxes(cell, r.MCON) if inside(box)]
    assert len({box[1] for box in mcons}) == 2 * rows
    assert checked.head == 2 * r.LICON_5C + rows * r.LICON_1 + (rows - 1) * r.LICON_2


@pytest.mark.parametrize("width, lead", [(0.42, 420), (1.0, 1000), (3.0, 3000), (0.25, None)])
def test_the_lead_is_as_wide_as_a_segment(width, lead):
    if lead is None:
        with pytest.raises(HuntError, match="below the kit's"):
            resistor.check("sample_rnd", width, 2.1, 1)
        return
    checked = resistor.check("sample_rnd", width, 2.1, 1)
    assert checked.lead_width == max(lead, resistor.p.METAL_COLUMN)
    part = resistor.build(checked)
    b = part.exits[1]
    column = (b.x - checked.lead_width // 2, part.exits[0].y, b.x + checked.lead_width // 2, part.exits[0].y)
    assert covered(part.cell, r.MET1, column)


# LIBRARY

def test_library_writes_every_resistor_cell(tmp_path):
    written = samples.write_library(LIBRARY, tmp_path)
    names = [path.stem for path in written]
    for name in CELLS:
        assert name in names
        layout = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
        top = layout.top_level()
        assert [cell.name for cell in top] == [name]
        assert labels(top[0]) == [("A", r.MET1_LABEL), ("B", r.MET1_LABEL), ("VSS", r.MET1_LABEL)]


def test_cells_have_schematics_and_signoff_entries():
    listed = tomllib.loads(SIGNOFF.read_text())
    for name in CELLS:
        assert name in listed["library"]["cells"]
        entry = next(cell for cell in listed["cell"] if cell["name"] == name)
        assert entry["ports"] == "A B VSS"
        schematic = (LIBRARY.parent / f"{name}.spice").read_text()
        assert f".subckt {name} A B VSS" in schematic
        assert schematic.count(MODEL) == 1


def test_limit_cells_accepted(cases, tmp_path):
    written = samples.write_library(cases / "samples_resistor_limit.toml", tmp_path)
    assert [path.stem for path in written] == [
        "sample_rnd_w0p42_l2p1_s1", "sample_rnd_w0p42_l8p4_s4", "sample_rnd_w0p42_l8p41_s2"]
