import pytest

from hunt import cli

REFUSALS = [
    ("refuse_short_l.toml", "L = 0.34 um is below"),
    ("refuse_narrow_w.toml", "W = 0.41 um per finger is below"),
    ("refuse_unknown_device.toml", "unknown device 'nfet_01v8_xvt'"),
    ("refuse_nokit.toml", "unknown kit 'nokit'"),
    ("refuse_garbled.toml", "garbled group description"),
    ("refuse_pattern_count.toml", "unit counts do not add up"),
    ("no_such_group.toml", "cannot read the group description"),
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
