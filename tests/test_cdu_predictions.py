import math

import pytest

from hunt.gmid import corners
from hunt.sizer import cdu

POINTS = cdu.points(corners.read_corners())
LOADED = "tt", 10e-6          # where the loop with its input capacitance is held against the bench


def label(point):
    return f"{point[0]}-{point[1] * 1e6:g}uA"


@pytest.fixture(scope="module")
def measured(cdu_result, tmp_path_factory):
    jobs = [(point, name, {}) for point in POINTS for name in cdu.BENCHES]
    jobs.append((LOADED, "loop", {"cin": cdu_result.design.input_capacitance}))
    jobs.append((LOADED, "current", {"idc": cdu_result.design.input_range}))
    return cdu.measure(cdu_result, jobs, tmp_path_factory.mktemp("cdu_benches"), "test")


def predicted(result, point):
    return cdu.analysis_at(result, point)["figures"]


def held(result, measured, point, names, **tolerance):
    mine, theirs = predicted(result, point), measured[point, "plain"]
    for name in names:
        assert mine[name] == pytest.approx(theirs[name], **tolerance), name


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_alpha_within_0p005(cdu_result, measured, point):
    held(cdu_result, measured, point, ("alpha_p", "alpha_n"), abs=0.005)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_loop_gain_within_20_percent(cdu_result, measured, point):
    held(cdu_result, measured, point, ("t_p", "t_n"), rel=0.2)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_input_and_z_resistance_within_15_percent(cdu_result, measured, point):
    held(cdu_result, measured, point, ("rin_p", "rin_n", "rz"), rel=0.15)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_bandwidth_within_20_percent(cdu_result, measured, point):
    held(cdu_result, measured, point, ("bw_p", "bw_n"), rel=0.2)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_supply_current_within_5_percent(cdu_result, measured, point):
    held(cdu_result, measured, point, ("supply_current",), rel=0.05)


@pytest.mark.parametrize("point", POINTS, ids=label)
def test_input_level_within_2_mv(cdu_result, measured, point):
    held(cdu_result, measured, point, ("v_p", "v_n"), abs=2e-3)


def test_z_capacitance_agnd_current_and_z_offset_at_tt(cdu_result, measured):
    point = ("tt", 10e-6)
    mine, theirs = predicted(cdu_result, point), measured[point, "plain"]
    assert mine["cz"] == pytest.approx(theirs["cz"], rel=0.15)
    assert mine["agnd_current"] == pytest.approx(theirs["i_agnd"], rel=0.05)
    assert mine["iz"] == pytest.approx(theirs["iz"], abs=0.1e-6)


def test_unity_gain_with_the_input_capacitance_at_tt(cdu_result, measured):
    mine, theirs = predicted(cdu_result, LOADED), measured[LOADED, "cin"]
    for side in ("p", "n"):
        assert mine[f"fu_{side}"] == pytest.approx(theirs[f"fu_{side}"], rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed miss: with 5 pF at the inputs the sizer's phase at unity gain is "
                   "-174.9 degrees on the n side against ngspice's -190.6 at tt (more than 10 degrees apart)")
def test_phase_with_the_input_capacitance_at_tt(cdu_result, measured):
    mine, theirs = predicted(cdu_result, LOADED), measured[LOADED, "cin"]
    for side in ("p", "n"):
        phase = theirs[f"phase_{side}"] - 360 * math.ceil(theirs[f"phase_{side}"] / 360)
        assert mine[f"phase_{side}"] == pytest.approx(phase, abs=10)


def test_alpha_at_the_edge_of_the_input_range_at_tt(cdu_result, measured):
    mine = predicted(cdu_result, LOADED)[f"range p {cdu_result.design.input_range * 1e6:+.0f} uA alpha"]
    assert mine == pytest.approx(measured[LOADED, "idc"]["alpha_p"], abs=0.005)


def test_node_voltages_at_tt(cdu_result, measured):
    voltages = cdu.analysis_at(cdu_result, ("tt", 10e-6))["voltages"]
    theirs = measured[("tt", 10e-6), "plain"]
    for node in ("a_p", "a_n", "g_p", "g_n", "ar", "aw", "vref"):
        assert voltages[node] == pytest.approx(theirs[f"v_{node}"], abs=5e-3), node
