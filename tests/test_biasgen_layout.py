import json
from pathlib import Path

import klayout.db as db
import pytest

from hunt import cli
from hunt.compiler import block as blocks
from hunt.sizer import cdu

LAYOUT = Path("designs/biasgen/layout.toml")
POLY, DIFF = (66, 20), (65, 20)


@pytest.fixture(scope="module")
def size_file(biasgen_result, tmp_path_factory):
    path = tmp_path_factory.mktemp("biasgen_size") / "biasgen.json"
    cdu.write(biasgen_result, path)
    return path


def _resized(size_file, folder, **units):
    data = json.loads(size_file.read_text())
    data["units"].update(units)
    path = folder / "resized.json"
    path.write_text(json.dumps(data))
    return path


def _gates(path, cell_name):
    """Gate fingers of one cell of a GDS, dummies included."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} has no cell {cell_name}"

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    return (region(POLY) & region(DIFF)).merged().count()


# SIZES FROM THE SIZE FILE

def test_every_part_takes_its_devices_from_the_size_file(size_file):
    block = blocks.load(LAYOUT, size=size_file)
    sized = json.loads(size_file.read_text())["devices"]
    for spec in block.parts:
        if spec.kind == "resistor":
            assert (spec.value.width, spec.value.length) == (1000, 31700)
            assert (spec.value.segments, spec.value.dummies, spec.value.head_rows) == (1, 1, 3)
            continue
        for device in spec.value.devices:
            assert device.units == sized[device.name]["units"]
            assert spec.value.length == round(1000 * sized[device.name]["l_um"])
            assert spec.value.fingers == sized[device.name]["fingers"]


def test_the_pair_keeps_m1_in_its_middle_row_on_its_own_source(size_file):
    pair = blocks.load(LAYOUT, size=size_file).part("pair").value
    middle = len(pair.grid) // 2
    assert pair.sources[middle] == "vss"
    assert {pair.devices[index].name for index in pair.grid[middle]} == {"M1"}
    assert set(pair.sources[:middle] + pair.sources[middle + 1:]) == {"rs"}


@pytest.mark.parametrize("units, rows", [({}, 17), ({"mo": 120}, 15), ({"m1": 40}, 18)])
def test_a_resize_reaches_the_gds_and_the_netlist(size_file, tmp_path, units, rows):
    size = _resized(size_file, tmp_path, **units)
    count = {"m1": 20, "m2": 160, "mo": 160} | units
    gds = tmp_path / "biasgen.gds"
    assert cli.main(["layout", "biasgen", "--size", str(size), "-o", str(gds)]) == 0
    # two fingers a unit and a dummy finger at each end of every row
    assert _gates(gds, "biasgen_pair") == 2 * sum(count.values()) + 2 * rows

    spice = tmp_path / "biasgen.spice"
    assert cli.main(["netlist", "biasgen", "--size", str(size), "-o", str(spice)]) == 0
    lines = spice.read_text().splitlines()
    for name, number in count.items():
        assert sum(line.startswith(f"X{name.upper()}_") for line in lines) == number


# REFUSALS

REFUSALS = [
    ("biasgen_layout_garbled.toml", "garbled block description"),
    ("biasgen_layout_unknown_device.toml", "no device PX"),
    ("biasgen_layout_mixed_l.toml", "SK and SU differ in L"),
    ("biasgen_layout_resistor_columns.toml", "a resistor is a part of its own"),
    ("biasgen_layout_columns.toml", "340 units do not fill rows of 24 units"),
    ("biasgen_layout_segments_on_group.toml", "'segments' is for a part that names its devices"),
    ("biasgen_layout_head_rows_on_array.toml", "'head_rows' is for a resistor"),
    ("biasgen_layout_head_rows_too_many.toml", "head_rows = 5: a head takes 1 to 4 rows of contacts"),
    ("biasgen_layout_other_substrate.toml", "R1's body is on vss in the topology, but the block's p-tap ring, "
                                            "the substrate, is on gnd"),
    ("biasgen_layout_nfet_other_substrate.toml", "M1's body is on vss in the topology, but the block's p-tap ring"),
]


@pytest.mark.parametrize("case, message", REFUSALS)
def test_a_bad_placement_file_is_refused_with_no_gds(case, message, cases, size_file, tmp_path, capsys):
    output = tmp_path / "biasgen.gds"
    assert cli.main(["layout", str(cases / case), "--size", str(size_file), "-o", str(output)]) == 2
    error = capsys.readouterr().err
    assert message in error
    assert case in error
    assert not output.exists()


def test_devices_without_a_size_file_are_refused(tmp_path, capsys):
    output = tmp_path / "biasgen.gds"
    assert cli.main(["layout", str(LAYOUT), "-o", str(output)]) == 2
    assert "take their sizes from a size file, and none was given" in capsys.readouterr().err
    assert not output.exists()


def test_a_block_with_no_placement_file_is_refused(tmp_path, capsys):
    output = tmp_path / "nokit.gds"
    assert cli.main(["layout", "nokit", "-o", str(output)]) == 2
    assert "block 'nokit' has no placement file designs/nokit/layout.toml" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("text, message", [(None, "cannot read the size file"), ("{\"units\": ", "garbled size file")])
def test_a_missing_or_garbled_size_file_is_refused(tmp_path, capsys, text, message):
    size = tmp_path / "size.json"
    if text is not None:
        size.write_text(text)
    output = tmp_path / "biasgen.gds"
    assert cli.main(["layout", "biasgen", "--size", str(size), "-o", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()
