import pytest

from hunt.compiler import group as groups
from hunt.kit import HuntError


def test_spread_is_even_for_unequal_counts_in_both_orders():
    for counts in ([1, 3], [3, 1]):
        sequence = groups.spread(counts, 4)
        small = counts.index(1)
        assert sequence.count(small) == 1
        assert sequence.index(small) in (1, 2)


def test_common_centroid_pairs_every_unit_with_its_mirror():
    grid = groups.common_centroid([2, 6, 12, 6], 2)
    flat = [index for row in grid for index in row]
    assert flat == flat[::-1]
    assert [flat.count(index) for index in range(4)] == [2, 6, 12, 6]


def test_common_centroid_refuses_two_odd_counts():
    with pytest.raises(HuntError, match="even unit count"):
        groups.common_centroid([3, 3], 2)


def test_rows_must_fill():
    with pytest.raises(HuntError, match="do not fill"):
        groups.common_centroid([4, 4], 3)


def test_explicit_pattern_is_read_top_row_first():
    grid = groups.explicit(["AB", "BA", "AA"], ["A", "B"], [4, 2], 3)
    assert grid == ((0, 0), (1, 0), (0, 1))


def group_data(sources, device="nfet_01v8_lvt", ring="VSS", **extra):
    devices = [{"name": f"M{index}", "units": 2, "drain": f"D{index}", "gate": "G", "source": source}
               for index, source in enumerate(sources)]
    return {"kit": "sky130A", "name": "array", "device": device, "finger_w": 1.0, "l": 0.5, "fingers": 2,
            "rows": 1, "ring": ring, "devices": devices, **extra}


@pytest.mark.parametrize("sources", [["TAIL", "VSS"], ["VSS", "TAIL"]])
@pytest.mark.parametrize("pattern", ["interdigitated", ["ABBA"]])
def test_two_source_nets_in_one_row_are_refused(sources, pattern):
    with pytest.raises(HuntError, match="needs the same source net"):
        groups.parse(group_data(sources, pattern=pattern))


@pytest.mark.parametrize("sources", [["TAIL", "VSS"], ["VSS", "TAIL"]])
def test_two_sources_that_share_a_row_are_refused_in_common_centroid(sources):
    with pytest.raises(HuntError, match="do not fill rows of 4 units"):
        groups.parse(group_data(sources))


def nested_data(counts, rows):
    sources = ["VSS", "RS", "RS"]
    devices = [{"name": f"M{index}", "units": count, "drain": f"D{index}", "gate": "G", "source": source}
               for index, (count, source) in enumerate(zip(counts, sources))]
    return {"kit": "sky130A", "name": "pair", "device": "nfet_01v8_lvt", "finger_w": 2.0, "l": 4.0,
            "fingers": 2, "rows": rows, "ring": "VSS", "devices": devices}


@pytest.mark.parametrize("counts, rows", [((4, 16, 16), 9), ((8, 16, 16), 10), ((4, 12, 20), 9)])
def test_nested_sources_keep_one_centroid(counts, rows):
    group = groups.parse(nested_data(counts, rows))
    columns = sum(counts) // rows
    # the fewest units, on their own source, in the middle rows
    middle = counts[0] // columns
    first = (rows - middle) // 2
    assert [set(row) for row in group.grid[first:first + middle]] == [{0}] * middle
    assert group.sources == ("RS",) * first + ("VSS",) * middle + ("RS",) * first
    # every device centred on the array, each unit mirrored through the middle
    for row in range(rows):
        for column in range(columns):
            assert group.grid[row][column] == group.grid[rows - 1 - row][columns - 1 - column]
    for index, count in enumerate(counts):
        assert sum(row.count(index) for row in group.grid) == count


@pytest.mark.parametrize("counts, rows, message", [
    ((6, 16, 18), 10, "the 6 units on the source VSS do not fill rows of 4 units"),
    ((4, 12, 12), 5, "28 units do not fill 5 rows evenly"),
    ((4, 14, 14), 8, "the 28 units on the source RS fill 7 rows, which do not split evenly"),
])
def test_nested_sources_that_do_not_centre_are_refused(counts, rows, message):
    with pytest.raises(HuntError, match=message):
        groups.parse(nested_data(counts, rows))


def test_a_row_of_one_finger_units_holds_one_device():
    data = group_data(["VSS", "VSS"], fingers=1, pattern="interdigitated")
    with pytest.raises(HuntError, match="with an odd finger count neighbouring units share a drain"):
        groups.parse(data)
    data = group_data(["VSS", "VSS"], fingers=1, rows=2, pattern=["AA", "BB"])
    assert groups.parse(data).grid == ((1, 1), (0, 0))


def test_tail_source_is_a_port():
    group = groups.parse(group_data(["TAIL", "TAIL"]))
    assert group.source == "TAIL"
    assert group.ports == ("VSS", "G", "D0", "TAIL", "D1")


def test_nfet_array_takes_no_substrate_key():
    with pytest.raises(HuntError, match="'substrate' is for pfet arrays"):
        groups.parse(group_data(["VSS", "VSS"], substrate="VSS"))


def test_pfet_source_on_the_substrate_is_refused():
    with pytest.raises(HuntError, match="on the substrate VSS, outside its well"):
        groups.parse(group_data(["VSS", "VSS"], device="pfet_01v8_lvt", ring="VDD"))


def test_pfet_substrate_is_not_the_ring():
    with pytest.raises(HuntError, match="other than the ring net"):
        groups.parse(group_data(["VDD", "VDD"], device="pfet_01v8_lvt", ring="VDD", substrate="VDD"))
