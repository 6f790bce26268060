import math

import numpy as np
import pytest

from hunt import kit, netlist
from hunt.gmid import corners, mismatch, table
from hunt.kit import HuntError
from hunt.sizer import cdu

TABLES = "build/gmid"
PAIRS = 200
SAMPLES = 200
SEED = 11                 # not the fit's seed, so the draws are new
TOLERANCE = 0.15


def tt():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def device_at(result, name):
    """(device, its tt operating point) of the sized unit."""
    return result.devices[name], cdu.analysis_at(result, ("tt", 10e-6))["devices"][name]


def pair_case(result, name, units):
    """A pair of UNITS units of NAME's size each, at NAME's tt bias, and the fit's prediction for it."""
    device, point = device_at(result, name)
    kind = kit.device_type(device.element.model)
    width = units * device.fingers * kit.UNIT_FINGER_W_UM
    plan = mismatch.Plan(lengths=(device.l,), pairs=PAIRS, seed=SEED, width_um=device.fingers * kit.UNIT_FINGER_W_UM,
                         fingers=device.fingers, units=units, gate=((kind.name, point["vgs"]),), vds=point["vds"])
    found = table.load("tt", kind.name, TABLES)
    fit = mismatch.load(TABLES)
    gm_id = found.lookup("gm/id", device.l, point["vgs"], point["vds"])
    slope = found.log_slope("gm", device.l, point["vgs"], point["vds"])
    predicted = {"current": fit.current_ratio(kind.name, width, device.l, gm_id),
                 "gm": fit.gm_ratio(kind.name, width, device.l, slope)}
    return kind, plan, predicted, gm_id


# The sinks' pair at MS_n's size and bias, and one unit pair of the source family at MPB's bias.
CASES = {"MS_n": None, "MPB": 1}


@pytest.fixture(scope="module")
def pairs(cdu_result, tmp_path_factory):
    found = {}
    for name, units in CASES.items():
        kind, plan, predicted, gm_id = pair_case(cdu_result, name, units or cdu_result.devices[name].units)
        simulated = mismatch.pair_spreads(kind, tt(), plan, tmp_path_factory.mktemp(f"pairs_{name}"))[0]
        found[name] = (predicted, simulated, gm_id, plan.units)
    return found


@pytest.mark.parametrize("name", ["MS_n", "MPB"])
@pytest.mark.parametrize("figure", ["current", "gm"])
def test_pair_spread_against_monte_carlo(pairs, name, figure):
    predicted, simulated, gm_id, _ = pairs[name]
    figures = (f"{name} pair at gm/ID {gm_id:.2f}: sigma of the {figure} ratio predicted {100 * predicted[figure]:.3f}%, "
               f"simulated {100 * simulated[figure]:.3f}%")
    print(figures)
    assert predicted[figure] == pytest.approx(simulated[figure], rel=TOLERANCE), figures


def test_the_pairs_run_at_their_devices_points(cdu_result, pairs):
    assert pairs["MS_n"][2] == pytest.approx(5.0, rel=0.2)
    assert pairs["MPB"][2] == pytest.approx(12.0, rel=0.1)
    for name in ("MS_n", "MPB"):
        device, point = device_at(cdu_result, name)
        assert pairs[name][1]["id"] == pytest.approx(point["id"] * pairs[name][3] / device.units, rel=0.05)


def test_the_gm_ratio_spreads_less_than_the_current_ratio_in_strong_inversion(pairs):
    predicted, simulated, _, _ = pairs["MS_n"]
    assert simulated["gm"] < 0.7 * simulated["current"]
    assert predicted["gm"] < 0.7 * predicted["current"]


@pytest.fixture(scope="module")
def unit_samples(cdu_result, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdu_mismatch")
    path = folder / "cdu.spice"
    path.write_text(netlist.block_subckt(cdu_result.topology, cdu_result.devices, cdu_result.design.cc_um, "test"))
    return cdu.alpha_samples(path, tt(), SAMPLES, folder, seed=SEED)


@pytest.mark.parametrize("side", ["p", "n"])
def test_unit_alpha_spread_against_monte_carlo(cdu_result, unit_samples, side):
    samples = unit_samples[f"alpha_{side}"]
    assert len(samples) == SAMPLES
    simulated = float(np.std(samples, ddof=1))
    predicted = cdu.analysis_at(cdu_result, ("tt", 10e-6))["figures"][f"sigma_alpha_{side}"]
    figures = f"alpha_{side}: sigma predicted {100 * predicted:.3f}%, simulated {100 * simulated:.3f}% over {SAMPLES} samples"
    print(figures)
    assert predicted == pytest.approx(simulated, rel=TOLERANCE), figures

    # the samples scatter about the nominal alpha
    nominal = cdu.analysis_at(cdu_result, ("tt", 10e-6))["figures"][f"alpha_{side}"]
    assert float(np.mean(samples)) == pytest.approx(nominal, abs=3 * simulated / math.sqrt(SAMPLES) + 0.001)


# THE RUNNER ITSELF
def test_mismatch_deck_holds_each_copy_on_the_mismatch_models(cases):
    text = cdu.mismatch_deck(cases / "cdu_stub.spice", tt(), 10e-6, 7, 3)
    assert 'sky130.lib.spice" tt_mm' in text and ".option seed=7" in text
    assert [line.split()[0] for line in text.splitlines() if " cdu" in line and line.startswith("x")] == ["x0", "x1", "x2"]
    assert "print alpha_n_0 alpha_n_1 alpha_n_2" in text


def test_samples_come_in_batches_that_add_up(cases, tmp_path):
    found = cdu.alpha_samples(cases / "cdu_stub.spice", tt(), cdu.BATCH + 2, tmp_path)
    assert len(found["alpha_p"]) == len(found["alpha_n"]) == cdu.BATCH + 2
    assert np.isfinite(found["alpha_p"]).all() and np.isfinite(found["alpha_n"]).all()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tt-0", "tt-1"]


def test_a_run_that_prints_no_alpha_is_refused(cases, tmp_path):
    with pytest.raises(HuntError, match="printed no alpha_n_0"):
        cdu.alpha_samples(cases / "cdu_stub.spice", tt(), 2, tmp_path, template=cases / "cdu_mismatch_no_n.cir")


def test_the_mismatch_deck_moves_the_passives_to_the_corners_levels(cases):
    ss_cold = next(corner for corner in corners.read_corners() if corner.name == "ss_cold")
    assert ss_cold.res == "high"
    moved = cdu.mismatch_deck(cases / "cdu_stub.spice", ss_cold, 10e-6, 7, 3).splitlines()
    library = next(index for index, line in enumerate(moved) if 'sky130.lib.spice" ss_mm' in line)
    assert moved[library + 1].startswith(".include") and moved[library + 1].endswith('parameters_res_high.spice"')
    assert any(line.endswith('res_high__cap_high.spice"') for line in moved)

    nominal = cdu.mismatch_deck(cases / "cdu_stub.spice", tt(), 10e-6, 7, 3)
    assert "parameters_res_" not in nominal and "rescap/" not in nominal
