import klayout.db as db
import pytest

from hunt.compiler import group as groups
from hunt.compiler import rules, tiler
from layout_shapes import covered, touches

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


# SOURCE TRUNKS

def describe_tail(counts, device="nfet_01v8_lvt", ring="VSS"):
    devices = [{"name": f"M{index}", "units": count, "drain": f"D{index}", "gate": f"G{index}", "source": "TAIL"}
               for index, count in enumerate(counts)]
    return groups.parse({"kit": "sky130A", "name": "pair", "device": device, "finger_w": 1.0, "l": 0.5,
                         "fingers": 2, "rows": 2, "ring": ring, "pattern": "common-centroid", "devices": devices})


@pytest.mark.parametrize("counts", [[2, 6], [6, 2]])
def test_tail_net_gets_one_source_trunk(counts):
    plan = tiler.plan(describe_tail(counts))
    sources = [trunk.net for trunk in plan.trunks if "source" in trunk.roles]
    assert sources == ["TAIL"]
    assert plan.trunk("VSS") is None
    assert {trunk.net for trunk in plan.trunks} == {"TAIL", "D0", "D1", "G0", "G1"}
    for row in plan.rows:
        assert [track.net for track in row.tracks if track.role == "source"] == ["TAIL"]
        # every source contact, the dummies' outer sides too, is on the tail
        sources = [contact for contact in row.contacts if contact.role == "source"]
        assert {contact.net for contact in sources} == {"TAIL"}
        # both outer sides of the dummies, and one between every two neighbours
        assert len(sources) == 2 + (sum(counts) // 2 + 1)


def test_ring_sources_get_no_track():
    plan = tiler.plan(describe([2, 6], 2))
    assert all(track.role != "source" for row in plan.rows for track in row.tracks)
    assert plan.trunk("VSS") is None


def test_pfet_array_ties_its_substrate_outside_the_well():
    group = describe_tail([2, 2], device="pfet_01v8_lvt", ring="VDD")
    assert group.substrate == "VSS" and "VSS" in group.ports
    plan = tiler.plan(group)
    assert plan.trunk("VSS") is None
    outer, inner = plan.substrate_box, plan.ring_box
    # n-well enclosure of the n-tap ring, well to p-tap spacing, p-tap ring
    assert inner[0] - outer[0] == rules.DIFFTAP_10 + rules.DIFFTAP_11 + 500


def test_nfet_array_has_no_outer_ring():
    assert tiler.plan(describe([2, 2], 1)).substrate_box is None


# EXITS TO A BLOCK'S ROUTER

EXIT_GROUPS = [("nfet_01v8_lvt", "VSS"), ("pfet_01v8_lvt", "VDD")]


@pytest.mark.parametrize("device, ring", EXIT_GROUPS)
@pytest.mark.parametrize("side", ["top", "bottom"])
def test_array_exits_meet_the_part_contract(device, ring, side):
    group = describe([2, 2], 2, device=device, ring=ring)
    part = tiler.part(group, side)
    assert sorted({item.port for item in part.exits}) == sorted(group.ports)
    assert not part.cell.labels
    landing = {"met1": (rules.MET1, rules.VIA_1A // 2 + rules.VIA_4A),
               "met3": (rules.MET3, rules.VIA2_1A // 2 + rules.MET3_4)}
    for item in part.exits:
        assert item.side == side
        layer, reach = landing[item.layer]
        assert covered(part.cell, layer, (item.x - reach, item.y - reach, item.x + reach, item.y + reach)), item
        edge = part.box[3] if side == "top" else part.box[1]
        low, high = sorted((item.y, edge))
        assert not touches(part.cell, rules.MET2, (item.x - 300, low, item.x + 300, high)), item
    xs = sorted(item.x for item in part.exits)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 760


# ONE-FINGER UNITS AND DUMMIES OFF THE RING

def describe_single(units, source="S", fingers=1):
    device = {"name": "M", "units": units, "drain": "D", "gate": "G", "source": source}
    return groups.parse({"kit": "sky130A", "name": "single", "device": "nfet_01v8_lvt", "finger_w": 2.0, "l": 0.5,
                         "fingers": fingers, "rows": 1, "ring": "VSS", "devices": [device]})


@pytest.mark.parametrize("units, nets", [
    (1, ["S", "S", "D", "D"]),
    (2, ["S", "S", "D", "S", "S"]),
    (3, ["S", "S", "D", "S", "D", "D"]),
])
def test_one_finger_units_alternate_source_and_drain(units, nets):
    row = tiler.plan(describe_single(units)).rows[0]
    assert [contact.net for contact in row.contacts] == nets


@pytest.mark.parametrize("units, right", [(1, "D"), (2, "S"), (3, "D")])
def test_every_dummy_is_shorted_in_the_netlist(units, right):
    from hunt import netlist
    lines = [line for line in netlist.array_subckt(describe_single(units), "test").splitlines()
             if line.startswith("XDUMMY")]
    assert [line.split()[1:5] for line in lines] == [["S", "S", "S", "VSS"], [right, right, right, "VSS"]]


@pytest.mark.parametrize("units", [1, 2, 3])
def test_a_dummy_off_the_ring_has_its_gate_on_its_outer_contact(units):
    plan = tiler.plan(describe_single(units))
    cell = tiler.draw(plan)
    row = plan.rows[0]
    half = rules.VIA_1A // 2
    for contact, x in ((row.contacts[0], plan.gate_x[0]), (row.contacts[-1], plan.gate_x[-1])):
        # met1 from the contact's column over to the dummy's poly contact, at the bar
        y = row.bar_y + (rules.LICON_1 + 2 * rules.LICON_8A) // 2
        left, right = sorted((contact.x, x + plan.group.length // 2))
        assert covered(cell, rules.MET1, (left - half, y - half, right + half, y + half))
        track = next(track.y for track in row.tracks if track.net == contact.net)
        assert covered(cell, rules.MET1, (contact.x - half, track, contact.x + half, y))
