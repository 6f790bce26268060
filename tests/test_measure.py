import gdstk
import pytest

from hunt import cli
from hunt.compiler import group as groups
from hunt.compiler import measure, primitives, tiler
from hunt.kit import HuntError


def pair(tmp_path):
    devices = [{"name": name, "units": 2, "drain": f"D{name}", "gate": "G", "source": "VSS"} for name in "AB"]
    group = groups.parse({"kit": "sky130A", "name": "pair", "device": "nfet_01v8_lvt", "finger_w": 1.0, "l": 0.5,
                          "fingers": 2, "rows": 2, "ring": "VSS", "pattern": ["AB", "BA"], "devices": devices})
    path = tmp_path / "pair.gds"
    tiler.write(tiler.build(group), path)
    return path


def test_gate_area_of_a_pair_by_hand_count(tmp_path):
    figures = measure.gate_area(pair(tmp_path))

    # 4 units of 2 fingers at 1.0 um by 0.5 um; a dummy finger at each end of both rows
    assert figures.active_um2 == pytest.approx(4 * 2 * 1.0 * 0.5, abs=1e-9)
    assert figures.dummy_um2 == pytest.approx(4 * 1.0 * 0.5, abs=1e-9)

    # x: ring 0.5 + 0.25 to the channel, three trunks (G, DA, DB) at 0.76 with two 0.4 margins, 6 fingers at
    # a pitch of 0.78 and one more contact of 0.28, 0.6 to the ring, ring 0.5
    width = 0.75 + 0.8 + 3 * 0.76 + 6 * 0.78 + 0.28 + 0.6 + 0.5
    # y: per row a strip 0.5, 0.55 to the diffusion of 1.0, 0.45 to two drain tracks at 0.52, 0.4 to the
    # bar of 0.33, 0.45 to the gate track of 0.3 and 0.4 above it; the closing strip 0.5
    row = 0.5 + 0.55 + 1.0 + 0.45 + 2 * 0.52 + 0.4 + 0.33 + 0.45 + 0.3 + 0.4
    # the ring's p-implant reaches 0.125 um past it on every side
    assert figures.cell_um2 == pytest.approx((width + 0.25) * (2 * row + 0.5 + 0.25), abs=1e-6)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(HuntError, match="no such GDS file"):
        measure.gate_area(tmp_path / "none.gds")


def test_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    with pytest.raises(HuntError, match="not a readable GDS"):
        measure.gate_area(path)


def test_cut_gds_is_refused(tmp_path):
    whole = pair(tmp_path).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(HuntError, match="not a readable GDS"):
        measure.gate_area(path)


def strip(tmp_path, lengths):
    """One diffusion strip crossed by poly fingers of the given lengths, um, left to right."""
    cell = gdstk.Cell("strip")
    cell.add(gdstk.rectangle((0, 0), (2 * len(lengths) + 1, 1), layer=65, datatype=20))
    for index, length in enumerate(lengths):
        x = 1 + 2 * index
        cell.add(gdstk.rectangle((x, -0.2), (x + length, 1.2), layer=66, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "strip.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("lengths", [[0.5, 0.6, 0.7, 0.4], [0.4, 0.7, 0.6, 0.5]])
def test_the_end_fingers_are_the_dummies(lengths, tmp_path):
    figures = measure.gate_area(strip(tmp_path, lengths))
    assert figures.dummy_um2 == pytest.approx(lengths[0] + lengths[-1], abs=1e-9)
    assert figures.active_um2 == pytest.approx(sum(lengths[1:-1]), abs=1e-9)


def test_three_fingers_make_the_shortest_row(tmp_path):
    assert measure.gate_area(strip(tmp_path, [0.5, 0.5, 0.5])).active_um2 == pytest.approx(0.5, abs=1e-9)


def test_two_fingers_are_no_row(tmp_path):
    with pytest.raises(HuntError, match="holds 2 gates"):
        measure.gate_area(strip(tmp_path, [0.5, 0.5]))


def test_a_lone_finger_is_no_array(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(primitives.unit_finger("finger", "n", 420, 350))
    path = tmp_path / "finger.gds"
    library.write_gds(str(path))
    with pytest.raises(HuntError, match="holds 1 gates"):
        measure.gate_area(path)


def test_area_command_refuses_with_a_clear_error(tmp_path, capsys):
    assert cli.main(["area", str(tmp_path / "none.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_two_top_cells_are_refused(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(primitives.unit_finger("one", "n", 420, 350), primitives.unit_finger("two", "n", 420, 350))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(HuntError, match="2 top cells"):
        measure.gate_area(path)
