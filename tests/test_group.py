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
