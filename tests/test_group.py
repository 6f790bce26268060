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
def test_two_source_nets_are_refused(sources):
    with pytest.raises(HuntError, match="needs the same source net"):
        groups.parse(group_data(sources))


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
