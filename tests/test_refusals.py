import pytest

from hunt import cli
from hunt.gmid import corners
from hunt.kit import HuntError
from hunt.sizer import biasgen, buffer, cdu

REFUSALS = [
    ("refuse_short_l.toml", "L = 0.34 um is below"),
    ("refuse_narrow_w.toml", "W = 0.41 um per finger is below"),
    ("refuse_unknown_device.toml", "unknown device 'nfet_01v8_xvt'"),
    ("refuse_nokit.toml", "unknown kit 'nokit'"),
    ("refuse_garbled.toml", "garbled group description"),
    ("refuse_pattern_count.toml", "unit counts do not add up"),
    ("no_such_group.toml", "cannot read the group or block description"),
]


@pytest.mark.parametrize("case, message", REFUSALS)
@pytest.mark.parametrize("command", ["layout", "netlist"])
def test_refused_with_a_clear_error_and_no_file(case, message, command, cases, tmp_path, capsys):
    output = tmp_path / "out" / "result"
    assert cli.main([command, str(cases / case), "-o", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()
    assert not output.parent.exists()


def test_good_case_is_written(cases, tmp_path):
    output = tmp_path / "pair.gds"
    assert cli.main(["layout", str(cases / "pair.toml"), "-o", str(output)]) == 0
    assert output.stat().st_size > 0


# DESIGN FILES
DESIGN_REFUSALS = [
    (cdu, "cdu_garbled.toml", "garbled design file"),
    (cdu, "cdu_unknown_role.toml", "unknown role 'boost_load'"),
    (cdu, "cdu_long_l.toml", "L = 12 is outside"),
    (cdu, "cdu_gm_id_high.toml", "gm/ID = 30 /V is outside"),
    (cdu, "cdu_nokit.toml", "unknown device 'nokit_nfet'"),
    (buffer, "buffer_garbled.toml", "garbled"),
    (buffer, "buffer_unknown_role.toml", "unknown role spare"),
    (buffer, "buffer_gm_id_high.toml", "outside"),
    (biasgen, "biasgen_garbled.toml", "garbled design file"),
    (biasgen, "biasgen_unknown_role.toml", "unknown role spare"),
    (biasgen, "biasgen_nokit.toml", "unknown device 'nokit_nfet'"),
    (biasgen, "biasgen_no_resistor.toml", "resistors"),
    (biasgen, "biasgen_no_injector.toml", "no role is marked off"),
]


@pytest.mark.parametrize("sizer, case, words", DESIGN_REFUSALS, ids=[case for _, case, _ in DESIGN_REFUSALS])
def test_bad_design_files_are_refused(cases, sizer, case, words):
    typical = [corner for corner in corners.read_corners() if corner.name == "tt"]
    with pytest.raises(HuntError, match=words):
        sizer.size(cases / case, corners=typical)
