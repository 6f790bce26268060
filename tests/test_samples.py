import tomllib
from pathlib import Path

import gdstk
import pytest

from hunt import cli
from hunt.compiler import samples

LIBRARY = Path(__file__).parent.parent / "designs" / "samples" / "library.toml"

REFUSALS = [
    ("samples_no_such_file.toml", "cannot read the library description"),
    ("samples_garbled.toml", "garbled library description"),
    ("samples_unknown_key.toml", "unknown key 'cells'"),
    ("samples_nokit.toml", "unknown kit 'nokit'"),
    ("samples_unknown_device.toml", "unknown device 'nfet_01v8_xvt'"),
    ("samples_narrow_w.toml", "W = 0.41 um per finger is below the kit's 0.42 um"),
    ("samples_short_l.toml", "L = 0.34 um is below the 0.35 um"),
    ("samples_off_grid.toml", "W of 0.422 um is off the 5 nm grid"),
    ("samples_twice.toml", "two cells are named 'sample_ptap'"),
    ("samples_resistor_narrow_w.toml", "W = 0.415 um is below the kit's 0.42 um for sky130_fd_pr__res_generic_nd"),
    ("samples_resistor_off_grid_w.toml", "W of 0.422 um is off the 5 nm grid"),
    ("samples_resistor_off_grid_l.toml", "L of 2.102 um is off the 5 nm grid"),
    ("samples_resistor_no_segment.toml", "segments = 0: a resistor needs at least one segment"),
    ("samples_resistor_split_off_grid.toml", "L = 8.405 um does not split into 2 segments"),
    ("samples_resistor_short_segment.toml", "is 2.095 um a segment, below the kit's 2.1 um"),
    ("samples_resistor_garbled.toml", "'segments' must be int, not 'four'"),
    ("samples_resistor_no_segments_key.toml", "cell sample_rnd_w0p42_l2p1 has no 'segments'"),
]


def top_cells(path):
    return [cell.name for cell in gdstk.read_gds(str(path)).top_level()]


def test_library_writes_every_listed_cell(tmp_path):
    listed = [cell["name"] for cell in tomllib.loads(LIBRARY.read_text())["cell"]] + ["sample_pair", "sample_block"]
    written = samples.write_library(LIBRARY, tmp_path)
    assert [path.stem for path in written] == listed
    for path in written:
        assert top_cells(path) == [path.stem]


def test_listed_group_is_tiled_under_its_name(cases, tmp_path):
    written = samples.write_library(cases / "samples_group.toml", tmp_path)
    assert [path.name for path in written] == ["sample_ptap.gds", "pair.gds"]
    assert top_cells(tmp_path / "pair.gds") == ["pair"]


@pytest.mark.parametrize("case, message", REFUSALS)
def test_refused_with_a_clear_error_and_no_file(case, message, cases, tmp_path, capsys):
    output = tmp_path / "library"
    assert cli.main(["samples", str(cases / case), "-o", str(output)]) == 2
    error = capsys.readouterr().err
    assert message in error
    assert case in error
    assert not output.exists()


def test_smallest_finger_is_accepted(cases, tmp_path):
    written = samples.write_library(cases / "samples_limit.toml", tmp_path)
    assert [path.name for path in written] == ["sample_nfet_w0p42_l0p35.gds", "sample_pfet_w0p42_l0p35.gds"]
