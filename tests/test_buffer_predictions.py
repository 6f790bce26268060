import pytest

from hunt.gmid import corners
from hunt.sizer import buffer, cdu

CORNERS = [corner.name for corner in corners.read_corners()]
POINTS = [(name, 10e-6) for name in CORNERS]
REPORTED = [("tt", 7e-6), ("tt", 14e-6)]
LOADS = ("open", "load", "series")
LEVELS = {-0.112: "low", 0.0: "mid", 0.112: "high"}


def label(point):
    return f"{point[0]}-{point[1] * 1e6:g}uA"


def predicted(result, point):
    return cdu.analysis_at(result, point)["figures"]


@pytest.fixture(scope="module")
def measured(buffer_result, tmp_path_factory):
    jobs = []
    for point in POINTS + REPORTED:
        jobs += [(point, name, {}) for name in ("op", "ac")]
    for point in POINTS:
        jobs += [(point, "loop", {}), (point, "step", {})]
        jobs.append((point, "drive", {"idrive": drive_current(buffer_result, point)}))
    return buffer.measure(buffer_result, jobs, tmp_path_factory.mktemp("buffer_benches"), "test")


def drive_current(result, point):
    return result.design.budget["drive_ratio"] * predicted(result, point)["iq"]


@pytest.mark.parametrize("point", POINTS + REPORTED, ids=label)
def test_beta_within_0p005(buffer_result, measured, point):
    assert predicted(buffer_result, point)["beta"] == pytest.approx(measured[point, "plain"]["beta"], abs=0.005)


@pytest.mark.parametrize("point", POINTS + REPORTED, ids=label)
def test_rw_within_15_percent(buffer_result, measured, point):
    assert predicted(buffer_result, point)["rout_w"] == pytest.approx(measured[point, "plain"]["rout_w"], rel=0.15)


@pytest.mark.parametrize("point", POINTS + REPORTED, ids=label)
def test_bandwidth_within_20_percent(buffer_result, measured, point):
    assert predicted(buffer_result, point)["bw_v"] == pytest.approx(measured[point, "plain"]["bw_v"], rel=0.2)


@pytest.mark.parametrize("point", POINTS + REPORTED, ids=label)
def test_quiescent_and_supply_current_within_5_percent(buffer_result, measured, point):
    mine, theirs = predicted(buffer_result, point), measured[point, "plain"]
    assert mine["supply_current"] == pytest.approx(theirs["supply_current"], rel=0.05)
    assert mine["iq"] == pytest.approx(abs(theirs["iq"]), rel=0.05)


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("corner", CORNERS)
def test_phase_margin_within_5_degrees(buffer_result, measured, corner, load):
    point = (corner, 10e-6)
    theirs = measured[point, "plain"][f"pm_{load}"]
    assert predicted(buffer_result, point)[f"pm_{load}"] == pytest.approx(theirs, abs=5)


@pytest.mark.parametrize("level", LEVELS, ids=lambda level: f"{level * 1e3:+.0f}mV")
@pytest.mark.parametrize("corner", CORNERS)
def test_drive_error_within_10_mv(buffer_result, measured, corner, level):
    point = (corner, 10e-6)
    mine = cdu.analysis_at(buffer_result, point)["drive"]
    theirs = measured[point, buffer.values_of({"idrive": drive_current(buffer_result, point)})]
    for way in ("source", "sink"):
        assert mine[f"drive {way} {level * 1e3:+.0f} mV"] == pytest.approx(theirs[f"w_drive_{way}_{LEVELS[level]}"],
                                                                           abs=10e-3), way


@pytest.mark.parametrize("corner", CORNERS)
def test_w_follows_z_within_5_mv(measured, corner):
    assert abs(measured[(corner, 10e-6), "plain"]["follow"]) <= 5e-3


@pytest.mark.parametrize("corner", CORNERS)
def test_well_forward_bias_within_10_mv(buffer_result, measured, corner):
    point = (corner, 10e-6)
    for well in ("wn", "wp"):
        theirs = measured[point, "plain"][f"forward_{well}"]
        assert predicted(buffer_result, point)[f"forward_{well}"] == pytest.approx(theirs, abs=0.01), well


@pytest.mark.parametrize("corner", CORNERS)
def test_well_junction_current_within_10_percent_or_1_na(buffer_result, measured, corner):
    point = (corner, 10e-6)
    mine = predicted(buffer_result, point)
    assert mine["junction_wn"] + mine["junction_wp"] == pytest.approx(
        measured[point, "plain"]["buffer_well_current"], rel=0.1, abs=1e-9)


@pytest.mark.parametrize("corner", CORNERS)
def test_well_forward_bias_in_ngspice_under_the_limit(buffer_result, measured, corner):
    for well in ("wn", "wp"):
        assert measured[(corner, 10e-6), "plain"][f"forward_{well}"] <= buffer_result.design.budget["forward_bias"]


@pytest.mark.parametrize("corner", CORNERS)
def test_step_with_the_allpass_load_settles_without_ringing(measured, corner):
    found = measured[(corner, 10e-6), "plain"]
    assert found["ringing"] <= 0.02
    assert found["step_settle"] < 1e-6
