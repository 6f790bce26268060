import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hunt import kit
from hunt.gmid import corners, spice, table

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "gmid"
CORNERS = corners.read_corners(sorted(ROOT.glob("signoff/*.limits.toml")))

# Off the grid in every axis: L between 1.1 and 1.22 um, VGS off 10 mV, VDS off 30 mV, VSB off 0.1 V.
POINT = {"l": 1.15, "vds": 0.515, "vsb": 0.25}
VGS = {"nfet_01v8_lvt": 0.655, "pfet_01v8_lvt": 0.755}


def operating_point(corner, folder):
    template = (ROOT / "tests" / "cases" / "op_point.cir").read_text()
    deck = template.format(library=spice.library_line(corner.process), temp=f"{corner.temp:g}", l=POINT["l"],
                           vgs_n=VGS["nfet_01v8_lvt"], vds=POINT["vds"], vb_n=-POINT["vsb"],
                           vg_p=-VGS["pfet_01v8_lvt"], vd_p=-POINT["vds"], vb_p=POINT["vsb"])
    log = spice.run(deck, folder / corner.name, "op")
    values = spice.printed(log)

    # A conducting nfet draws current out of its drain source, a pfet pushes current into it.
    assert values["i(vdn)"] < 0 < values["i(vdp)"]
    found = {}
    for device, current in (("nfet_01v8_lvt", -values["i(vdn)"]), ("pfet_01v8_lvt", values["i(vdp)"])):
        prefix = f"@m.x{device[0]}.m{kit.DEVICES[device].model}"
        found[device] = {"id": current, "gm": values[f"{prefix}[gm]"], "vth": values[f"{prefix}[vth]"],
                         "gds": values[f"{prefix}[gds]"], "gmb": values[f"{prefix}[gmbs]"]}
    return found


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = pool.map(lambda corner: operating_point(corner, folder), CORNERS)
        return dict(zip((corner.name for corner in CORNERS), results))


@pytest.mark.parametrize("device", sorted(VGS))
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_lookup_against_ngspice(direct, corner, device):
    found = table.load(corner, device, TABLES)
    simulated = direct[corner][device]
    looked_up = {name: found.lookup(name, POINT["l"], VGS[device], POINT["vds"], POINT["vsb"]) for name in simulated}
    assert simulated["id"] > 1e-7
    assert looked_up["id"] == pytest.approx(simulated["id"], rel=0.01)
    assert looked_up["gm"] == pytest.approx(simulated["gm"], rel=0.01)
    assert looked_up["vth"] == pytest.approx(simulated["vth"], abs=0.002)
    assert looked_up["gds"] == pytest.approx(simulated["gds"], rel=0.03)
    assert looked_up["gmb"] == pytest.approx(simulated["gmb"], rel=0.03)


# CAPACITANCES AGAINST AN AC RUN
FREQUENCY = 1e6


def capacitances(device, folder):
    """cgg, cgs, cgd and cdd from the imaginary part of the currents into gate and drain, at the test point at tt."""
    sign = kit.DEVICES[device].sign
    template = (ROOT / "tests" / "cases" / "ac_capacitance.cir").read_text()
    deck = template.format(library=spice.library_line("tt"), temp=27, vg=sign * VGS[device], vd=sign * POINT["vds"],
                           vb=-sign * POINT["vsb"], model=kit.DEVICES[device].model, l=POINT["l"], frequency=f"{FREQUENCY:g}")
    log = spice.run(deck, folder / device, "ac")
    values = spice.printed(log)
    omega = 2 * math.pi * FREQUENCY

    # A source's current runs from its positive node through it, so charge drawn by the driven gate or drain reads negative.
    return {"cgg": -values["imag(i(vgg))"] / omega, "cgd": values["imag(i(vgd))"] / omega,
            "cgs": values["imag(i(vgs))"] / omega, "cdd": -values["imag(i(vdd))"] / omega}


@pytest.mark.parametrize("device", sorted(VGS))
def test_capacitances_against_an_ac_run(device, tmp_path):
    found = table.load("tt", device, TABLES)
    simulated = capacitances(device, tmp_path)
    for name, value in simulated.items():
        assert value > 0
        assert found.lookup(name, POINT["l"], VGS[device], POINT["vds"], POINT["vsb"]) == pytest.approx(value, rel=0.03), name
