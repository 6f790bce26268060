import klayout.db as db
import pytest

from hunt.compiler import group as groups
from hunt.compiler import rules, tiler

TOLERANCE_UM = 0.005


def describe(counts, rows, device="nfet_01v8_lvt", ring="VSS", pattern="common-centroid", width=1.0, length=0.5):
    devices = [{"name": f"M{index}", "units": count, "drain": f"D{index}", "gate": "G", "source": ring}
               for index, count in enumerate(counts)]
    return groups.parse({"kit": "sky130A", "name": "array", "device": device, "finger_w": width, "l": length,
                         "fingers": 2, "rows": rows, "ring": ring, "pattern": pattern, "devices": devices})


def gate_count(array, tmp_path):
    path = tmp_path / "array.gds"
    tiler.write(array, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*rules.POLY)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*rules.DIFF)))
    return (poly & diff).count()


CASES = [
    ([8, 8], 2),
    ([8, 8, 8, 8], 4),
    ([2, 6], 2),
    ([6, 2], 2),
    ([2, 6, 12, 6], 2),
    ([6, 12, 6, 2], 2),
]


@pytest.mark.parametrize("counts, rows", CASES)
def test_units_and_dummies_by_hand_count(counts, rows, tmp_path):
    group = describe(counts, rows)
    array = tiler.build(group)
    for index, count in enumerate(counts):
        assert sum(unit.device == f"M{index}" for unit in array.units) == count
    assert len(array.dummies) == 2 * rows
    assert sorted(side for _, side in array.dummies) == ["left"] * rows + ["right"] * rows
    assert gate_count(array, tmp_path) == sum(counts) * 2 + 2 * rows


@pytest.mark.parametrize("counts, rows", CASES)
def test_centroids_on_the_array_centre(counts, rows):
    array = tiler.build(describe(counts, rows))
    centre = array.centre()
    for index in range(len(counts)):
        x, y = array.centroid(f"M{index}")
        assert abs(x - centre[0]) <= TOLERANCE_UM, (index, x, centre)
        assert abs(y - centre[1]) <= TOLERANCE_UM, (index, y, centre)


def test_centroid_check_sees_an_offset_pattern():
    array = tiler.build(describe([4, 4], 2, pattern=["AAAA", "BBBB"]))
    centre = array.centre()
    assert abs(array.centroid("M0")[1] - centre[1]) > 1.0


def test_odd_count_takes_the_centre_slot():
    group = describe([3, 6], 3)
    assert group.grid[1][1] == 0
    array = tiler.build(group)
    centre = array.centre()
    assert abs(array.centroid("M0")[0] - centre[0]) <= TOLERANCE_UM


def test_pfet_array_has_its_well_and_ring():
    array = tiler.build(describe([2, 6], 2, device="pfet_01v8_lvt", ring="VDD"))
    layers = {(polygon.layer, polygon.datatype) for polygon in array.cell.polygons}
    assert rules.NWELL in layers
    assert rules.NSDM in layers and rules.PSDM in layers


def test_smallest_unit_at_the_limits(tmp_path):
    array = tiler.build(describe([2, 2], 1, width=0.42, length=0.35))
    assert gate_count(array, tmp_path) == 4 * 2 + 2
