import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hunt import bench, netlist
from hunt.gmid import build, corners
from hunt.sizer import biasgen, cdu

CORNERS = [corner.name for corner in corners.read_corners()]
BOLTZMANN_Q = 8.617333e-5


@pytest.fixture(scope="module")
def measured(biasgen_result, tmp_path_factory):
    folder = tmp_path_factory.mktemp("biasgen")
    return biasgen.measure(biasgen_result, [((corner, None), "dc", {}) for corner in CORNERS], folder, "test")


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")

    def run(name):
        return name, bench.run("tests/cases/biasgen_resistor.cir", bench.corner_by_name(name), [], folder / name,
                               expect=("ohms",))["ohms"]

    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        return dict(pool.map(run, CORNERS))


@pytest.fixture(scope="module")
def view(biasgen_result, tmp_path_factory):
    """The sized generator's netlist, written once for the module's own decks."""
    path = tmp_path_factory.mktemp("view") / "biasgen.spice"
    path.write_text(netlist.block_subckt(biasgen_result.topology, biasgen_result.devices, None, "test", None,
                                         biasgen_result.design.resistors))
    return path


def analysis(result, corner):
    return next(entry for entry in result.analyses if entry["corner"] == corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_iout_is_predicted_within_3_percent(biasgen_result, measured, corner):
    predicted = analysis(biasgen_result, corner)["figures"]["iout"] * 1e6
    simulated = measured[(corner, None), "plain"]["iref_ua"]
    assert predicted == pytest.approx(simulated, rel=0.03)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_supply_current_is_predicted_within_3_percent(biasgen_result, measured, corner):
    predicted = analysis(biasgen_result, corner)["figures"]["supply_current"] * 1e6
    assert predicted == pytest.approx(measured[(corner, None), "plain"]["idd_ua"], rel=0.03)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_resistor_matches_ngspice_at_its_res_level(resistors, corner):
    assert biasgen.nd_ohms(1.0, 41.8, bench.corner_by_name(corner)) == pytest.approx(resistors[corner], rel=0.002)


@pytest.mark.xfail(strict=True, reason="at K = 8 the diode M1 runs in moderate inversion (gm/ID 19.8 against the "
                                      "table's 31.5 at tt), so the simulated drop across R1 is 13% over n UT ln(K)")
def test_the_ptat_current_matches_n_ut_ln_k_over_r_at_tt(biasgen_result, view, tmp_path):
    # the hand figure takes n from the table's highest gm/ID, UT at 27 C, K from the unit counts and R from the kit
    tt = bench.corner_by_name("tt")
    across = bench.run("tests/cases/biasgen_core.cir", tt, [view], tmp_path / "core", expect=("v_r1",))["v_r1"]
    sizes = biasgen_result.design.resistors["r1"]
    ohms = biasgen.nd_ohms(sizes["w"], sizes["l"], tt)
    figures = analysis(biasgen_result, "tt")["figures"]
    k = biasgen_result.devices["M2"].units / biasgen_result.devices["M1"].units
    hand = figures["slope_factor"] * BOLTZMANN_Q * (27 + 273.15) * math.log(k) / ohms
    assert 1.1 < figures["slope_factor"] < 1.6
    assert across / ohms == pytest.approx(hand, rel=0.10)


# MISMATCH
MONTE_CARLO = "tests/cases/biasgen_montecarlo.txt"
STARTUP_ROLES = ("sense", "bleed", "inject")


@pytest.fixture(scope="module")
def offsets(biasgen_result, view, tmp_path_factory):
    """IOUT in ngspice with each device's predicted gate sigma alone, at tt and ss_cold."""
    folder = tmp_path_factory.mktemp("offsets")

    def run(corner):
        devices = analysis(biasgen_result, corner)["mismatch"]["devices"]
        shifts = [(name, entry["sigma_gate"]) for name, entry in devices.items()]
        return corner, biasgen.offset_currents(view, bench.corner_by_name(corner), shifts, folder / corner,
                                               biasgen_result.design.output_drop)

    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        return dict(pool.map(run, ("tt", "ss_cold")))


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("role", ["mirror", "pair", "output"])
def test_each_groups_share_matches_its_gate_offsets_in_ngspice(biasgen_result, offsets, corner, role):
    found = offsets[corner]
    names = [name for name, device in biasgen_result.devices.items() if device.role == role]
    simulated = math.sqrt(sum((found[name] - found["base"]) ** 2 for name in names))
    predicted = analysis(biasgen_result, corner)["mismatch"]["groups"][role]
    assert predicted == pytest.approx(simulated, rel=0.10)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_start_up_devices_move_the_output_by_less_than_a_hundredth_of_a_percent(biasgen_result, offsets, corner):
    found = offsets[corner]
    groups = analysis(biasgen_result, corner)["mismatch"]["groups"]
    for name, device in biasgen_result.devices.items():
        if device.role in STARTUP_ROLES:
            assert abs(found[name] - found["base"]) < 1e-4 * found["base"], name
    assert all(groups[role] < 1e-4 * found["base"] for role in STARTUP_ROLES)


@pytest.mark.parametrize("corner", biasgen.MONTE_CARLO_CORNERS)
def test_the_predicted_sigma_matches_the_200_sample_runs(biasgen_result, corner):
    samples = biasgen.read_monte_carlo(MONTE_CARLO, "netlists/biasgen.spice")
    found = biasgen.monte_carlo_summary(samples)[corner]
    figures = analysis(biasgen_result, corner)["figures"]
    assert len(samples[corner]) == 200
    assert figures["sigma_relative"] == pytest.approx(found["spread"], rel=0.15)
    assert figures["iout"] == pytest.approx(found["mean"], rel=0.01)


# SUPPLY STEP AND RESISTOR LEVELS
def test_the_outputs_share_of_the_supply_step_matches_ngspice_with_its_drain_held(biasgen_result, view, tmp_path):
    # ngspice holds the output a fixed 0.54 V above VSS, so that MO's VDS stays as it is at 1.14 V
    tt = bench.corner_by_name("tt")
    level = biasgen.SUPPLIES[0] - biasgen_result.design.output_drop
    jobs = [(deck, params, supply) for deck, params in (("benches/biasgen_dc.cir", {}),
                                                         ("tests/cases/biasgen_held_output.cir", {"level": level}))
            for supply in biasgen.SUPPLIES]

    def run(job):
        deck, params, supply = job
        return (deck, supply), bench.run(deck, tt, [view], tmp_path / f"{Path(deck).stem}-{supply:g}",
                                         params={"supply": supply, **params}, expect=("iref_ua",))["iref_ua"]

    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        currents = dict(pool.map(run, jobs))
    steps = [currents[deck, biasgen.SUPPLIES[1]] / currents[deck, biasgen.SUPPLIES[0]] - 1
             for deck in ("benches/biasgen_dc.cir", "tests/cases/biasgen_held_output.cir")]
    tables = cdu.load_tables([tt], "build/gmid")
    split = biasgen.supply_split(biasgen_result, tables, tt, {"MO": ["MO"]})
    assert split["total"] == pytest.approx(steps[0], rel=0.10)
    assert split["MO"] == pytest.approx(steps[0] - steps[1], rel=0.10)


@pytest.mark.parametrize("level", ["low", "high"])
def test_iout_at_the_other_res_levels_matches_ngspice_at_tt(biasgen_result, view, tmp_path, level):
    tt = bench.corner_by_name("tt")
    moved = dataclasses.replace(tt, res=level, cap=level)
    simulated = bench.run("benches/biasgen_dc.cir", moved, [view], tmp_path / level, expect=("iref_ua",))["iref_ua"]
    tables = cdu.load_tables([tt], "build/gmid")
    predicted = biasgen.resistor_levels(biasgen_result, tables, tt)
    assert predicted[level] * 1e6 == pytest.approx(simulated, rel=0.01)
    assert predicted["low"] > predicted["nominal"] > predicted["high"]
