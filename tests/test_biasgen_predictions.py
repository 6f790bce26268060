import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from hunt import bench, netlist
from hunt.gmid import build, corners
from hunt.sizer import biasgen
from hunt.sizer.design import load as load_design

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


def test_the_ptat_current_matches_n_ut_ln_k_over_r_at_tt(biasgen_result, tmp_path):
    # the hand figure takes n from the table's highest gm/ID, UT at 27 C, K from the unit counts and R from the kit
    view = tmp_path / "biasgen.spice"
    view.write_text(netlist.block_subckt(biasgen_result.topology, biasgen_result.devices, None, "test", None,
                                         biasgen_result.design.resistors))
    tt = bench.corner_by_name("tt")
    across = bench.run("tests/cases/biasgen_core.cir", tt, [view], tmp_path / "core", expect=("v_r1",))["v_r1"]
    sizes = biasgen_result.design.resistors["r1"]
    ohms = biasgen.nd_ohms(sizes["w"], sizes["l"], tt)
    figures = analysis(biasgen_result, "tt")["figures"]
    k = biasgen_result.devices["M2"].units / biasgen_result.devices["M1"].units
    hand = figures["slope_factor"] * BOLTZMANN_Q * (27 + 273.15) * math.log(k) / ohms
    assert 1.1 < figures["slope_factor"] < 1.6
    assert across / ohms == pytest.approx(hand, rel=0.10)


def test_the_windows_mismatch_figure_matches_30_samples_at_tt(biasgen_result, tmp_path):
    view = tmp_path / "biasgen.spice"
    view.write_text(netlist.block_subckt(biasgen_result.topology, biasgen_result.devices, None, "test", None,
                                         biasgen_result.design.resistors))
    samples = biasgen.iout_samples(view, bench.corner_by_name("tt"), 30, tmp_path / "mismatch",
                                   biasgen_result.design.output_drop)
    recorded = load_design("designs/cdu/cdu.toml").window.sigma3
    assert 3 * samples.std(ddof=1) / samples.mean() == pytest.approx(recorded, rel=0.1)
    assert samples.mean() == pytest.approx(analysis(biasgen_result, "tt")["figures"]["iout"], rel=0.02)
