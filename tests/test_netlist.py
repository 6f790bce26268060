from hunt import netlist
from hunt.compiler import group as groups


def test_netlist_equals_the_expected_case(cases):
    group = groups.load(cases / "pair.toml")
    text = netlist.array_subckt(group, "hunt netlist tests/cases/pair.toml")
    assert text == (cases / "pair.spice").read_text()


def test_no_multiplier_on_any_instance(cases):
    text = netlist.array_subckt(groups.load(cases / "pair.toml"), "hunt netlist")
    for line in text.splitlines():
        if line.startswith("X"):
            assert " m=" not in line.lower()
