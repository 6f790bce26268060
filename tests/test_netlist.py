import pytest

from hunt import netlist
from hunt.compiler import group as groups


@pytest.mark.parametrize("case", ["pair", "tail_pair"])
def test_netlist_equals_the_expected_case(case, cases):
    group = groups.load(cases / f"{case}.toml")
    text = netlist.array_subckt(group, f"hunt netlist tests/cases/{case}.toml")
    assert text == (cases / f"{case}.spice").read_text()


def test_no_multiplier_on_any_instance(cases):
    text = netlist.array_subckt(groups.load(cases / "pair.toml"), "hunt netlist")
    for line in text.splitlines():
        if line.startswith("X"):
            assert " m=" not in line.lower()
