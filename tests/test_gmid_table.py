import math
from pathlib import Path

import numpy as np
import pytest

from gmid_synthetic import write
from hunt.gmid import table
from hunt.kit import HuntError

ROOT = Path(__file__).parents[1]
BUILT = ROOT / "build" / "gmid"


@pytest.fixture
def tables(tmp_path):
    write(tmp_path, "tt", scale=1.0)
    write(tmp_path, "ss_cold", scale=0.5)
    write(tmp_path, "ff_hot", scale=2.0)
    return tmp_path


# INTERPOLATION
def test_exponential_in_vgs_and_vsb_is_exact(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    assert found.lookup("id", 1.0, 0.45, 0.6, 0.1) == pytest.approx(1e-6 * math.exp(2.25 - 0.2), rel=1e-6)


def test_linear_in_vds_below_saturation(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    assert found.lookup("id", 1.0, 0.6, 0.15, 0.0) == pytest.approx(0.5 * found.lookup("id", 1.0, 0.6, 0.3, 0.0), rel=1e-6)
    assert found.lookup("id", 1.0, 0.6, 0.0, 0.0) == 0.0


def test_inverse_in_length_is_exact(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    assert found.lookup("id", 1.4, 0.3, 0.6, 0.0) == pytest.approx(1e-6 * math.exp(1.5) / 1.4, rel=1e-6)


def test_ratios_and_width(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    assert found.lookup("gm/id", 0.7, 0.5, 0.5, 0.2) == pytest.approx(5.0, rel=1e-6)
    assert found.lookup("id/w", 1.0, 0.3, 0.6, 0.0) == pytest.approx(1e-6 * math.exp(1.5) / 4.0, rel=1e-6)
    assert found.lookup("ft", 1.0, 0.3, 0.6, 0.0) == pytest.approx(5e-6 * math.exp(1.5) / (2 * math.pi * 1e-15), rel=1e-6)


def test_arrays_broadcast(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    values = found.lookup("id", 1.0, np.array([0.3, 0.6]), 0.6, 0.0)
    assert values.shape == (2,)
    assert values[1] / values[0] == pytest.approx(math.exp(1.5), rel=1e-6)


# GM/ID AS THE INPUT
def test_gm_id_lookup_lands_on_its_gm_id():
    found = table.load("tt", "nfet_01v8_lvt", BUILT)
    vgs = found.vgs_at(12.0, 1.0, 0.6, 0.0)
    assert found.lookup("gm/id", 1.0, vgs, 0.6, 0.0) == pytest.approx(12.0, rel=1e-4)
    assert found.at_gm_id("gm/id", 12.0, 1.0, 0.6, 0.0) == pytest.approx(12.0, rel=1e-4)


def test_sizing_scales_width_with_current():
    found = table.load("tt", "nfet_01v8_lvt", BUILT)
    small = found.size(10.0, 5e-6, 2.0, 0.6, 0.2)
    large = found.size(10.0, 10e-6, 2.0, 0.6, 0.2)
    assert large.width_um == pytest.approx(2 * small.width_um, rel=1e-9)
    assert large.vgs == pytest.approx(small.vgs, abs=1e-9)
    assert large.gm == pytest.approx(10.0 * 10e-6, rel=1e-4)
    assert large.fingers == pytest.approx(large.width_um / 2.0, rel=1e-9)


def test_gm_id_outside_the_table_is_refused():
    found = table.load("tt", "nfet_01v8_lvt", BUILT)
    with pytest.raises(HuntError, match="gm/ID = 60 /V is outside"):
        found.vgs_at(60.0, 1.0, 0.6, 0.0)
    with pytest.raises(HuntError, match="gm/ID = 0.5 /V is outside"):
        found.vgs_at(0.5, 1.0, 0.6, 0.0)
    with pytest.raises(HuntError, match="needs VDS"):
        found.vgs_at(10.0, 1.0, 0.0, 0.0)
    with pytest.raises(HuntError, match="positive current"):
        found.size(10.0, -1e-6, 1.0, 0.6, 0.0)


# WORST CORNER
@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_in_both_orders(tables, order):
    loaded = {corner: table.load(corner, "nfet_01v8_lvt", tables) for corner in order}
    point = {"l": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    assert table.worst(loaded, "id", "max", **point)[0] == "ff_hot"
    assert table.worst(loaded, "id", "min", **point)[0] == "ss_cold"
    corner, value = table.worst(loaded, "id", "min", **point)
    assert value == pytest.approx(0.5e-6 * math.exp(3.0), rel=1e-6)


def test_worst_corner_refusals(tables):
    loaded = {"tt": table.load("tt", "nfet_01v8_lvt", tables)}
    with pytest.raises(HuntError, match="'max' or 'min'"):
        table.worst(loaded, "id", "largest", l=1.0, vgs=0.6, vds=0.6, vsb=0.0)
    with pytest.raises(HuntError, match="no table"):
        table.worst({}, "id", "max", l=1.0, vgs=0.6, vds=0.6, vsb=0.0)


# REFUSALS
@pytest.mark.parametrize("axis, point", [
    ("L", (0.49, 0.3, 0.3, 0.0)), ("L", (2.01, 0.3, 0.3, 0.0)),
    ("VGS", (1.0, -0.01, 0.3, 0.0)), ("VGS", (1.0, 0.91, 0.3, 0.0)),
    ("VDS", (1.0, 0.3, -0.01, 0.0)), ("VDS", (1.0, 0.3, 0.61, 0.0)),
    ("VSB", (1.0, 0.3, 0.3, -0.21)), ("VSB", (1.0, 0.3, 0.3, 0.41)),
    ("VGS", (1.0, float("nan"), 0.3, 0.0)),
])
def test_point_outside_the_table_is_refused(tables, axis, point):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    with pytest.raises(HuntError, match=f"{axis} = .* is outside the nfet_01v8_lvt table at tt"):
        found.lookup("id", *point)


def test_edges_of_the_table_are_inside(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    assert found.lookup("id", 2.0, 0.9, 0.6, 0.4) > 0
    assert found.lookup("id", 0.5, 0.0, 0.6, -0.2) > 0


def test_built_tables_refuse_past_each_axis():
    found = table.load("tt", "pfet_01v8_lvt", BUILT)
    for point in ((0.34, 0.6, 0.6, 0.0), (8.01, 0.6, 0.6, 0.0), (1.0, 1.27, 0.6, 0.0), (1.0, 0.6, 1.27, 0.0),
                  (1.0, 0.6, 0.6, -0.61), (1.0, 0.6, 0.6, 0.91)):
        with pytest.raises(HuntError, match="outside"):
            found.lookup("gm", *point)


def test_unknown_quantity_is_refused(tables):
    with pytest.raises(HuntError, match="'gain'"):
        table.load("tt", "nfet_01v8_lvt", tables).lookup("gain", 1.0, 0.3, 0.3, 0.0)


def test_unknown_corner_is_refused(tables):
    with pytest.raises(HuntError, match="unknown corner 'nocorner'.*ff_hot, ss_cold, tt"):
        table.load("nocorner", "nfet_01v8_lvt", tables)


def test_wrong_kit_is_refused(tables):
    with pytest.raises(HuntError, match="unknown kit 'nokit'"):
        table.load("tt", "nfet_01v8_lvt", tables, kit_name="nokit")


def test_unknown_device_is_refused(tables):
    with pytest.raises(HuntError, match="unknown device"):
        table.load("tt", "nfet_01v8", tables)


def test_missing_tables_are_refused(tmp_path):
    with pytest.raises(HuntError, match="no gm/ID tables at"):
        table.load("tt", "nfet_01v8_lvt", tmp_path / "none")
    write(tmp_path, "tt", device="nfet_01v8_lvt")
    with pytest.raises(HuntError, match="no pfet_01v8_lvt table"):
        table.load("tt", "pfet_01v8_lvt", tmp_path)


def test_garbled_table_is_refused(tmp_path):
    path = write(tmp_path, "tt")
    path.write_bytes(b"PK\x03\x04 this is not a table")
    with pytest.raises(HuntError, match="garbled gm/ID table"):
        table.load("tt", "nfet_01v8_lvt", tmp_path)


def test_truncated_table_is_refused(tmp_path):
    path = write(tmp_path, "tt")
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(HuntError, match="garbled gm/ID table"):
        table.load("tt", "nfet_01v8_lvt", tmp_path)


def test_table_lacking_a_quantity_is_refused(tmp_path):
    write(tmp_path, "tt", drop=("gm",))
    with pytest.raises(HuntError, match="garbled gm/ID table"):
        table.load("tt", "nfet_01v8_lvt", tmp_path)


def test_table_of_another_corner_is_refused(tmp_path):
    write(tmp_path, "ss_cold", meta={"corner": "tt"})
    with pytest.raises(HuntError, match="holds nfet_01v8_lvt at tt, not nfet_01v8_lvt at ss_cold"):
        table.load("ss_cold", "nfet_01v8_lvt", tmp_path)


def test_table_of_an_old_format_is_refused(tmp_path):
    write(tmp_path, "tt", meta={"format": 0})
    with pytest.raises(HuntError, match="format"):
        table.load("tt", "nfet_01v8_lvt", tmp_path)


@pytest.mark.parametrize("ratios, branch", [((10.0, 20.0, 15.0, 5.0), (0.6, 0.9)), ((5.0, 15.0, 20.0, 10.0), (0.6, 0.9)),
                                            ((20.0, 15.0, 10.0, 5.0), (0.3, 0.6))])
def test_gm_id_is_solved_above_the_peak_wherever_the_peak_is(tmp_path, ratios, branch):
    path = write(tmp_path, "tt")
    loaded = table.load("tt", "nfet_01v8_lvt", tmp_path)
    gm = loaded.values["id"] * np.array(ratios)[None, None, None, :]
    found = table.Table(loaded.path, loaded.meta, loaded.axes, dict(loaded.values, gm=gm))
    vgs = found.vgs_at(12.5, 1.0, 0.6, 0.0)
    assert branch[0] < vgs < branch[1]
    assert found.lookup("gm/id", 1.0, vgs, 0.6, 0.0) == pytest.approx(12.5, rel=1e-6)
    with pytest.raises(HuntError, match="outside"):
        found.vgs_at(max(ratios) + 0.1, 1.0, 0.6, 0.0)
    assert path.exists()


# SLOPES
def test_log_slope_of_an_exponential_is_its_exponent(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    for vgs in (0.0, 0.45, 0.9):         # both edges take one side
        assert found.log_slope("id", 1.0, vgs, 0.6) == pytest.approx(5.0, rel=1e-5)
        assert found.log_slope("gm", 1.0, vgs, 0.6) == pytest.approx(5.0, rel=1e-5)


def test_log_slope_of_a_vanishing_quantity_is_refused(tables):
    found = table.load("tt", "nfet_01v8_lvt", tables)
    with pytest.raises(HuntError, match="is not positive near VGS = 0.45 V"):
        found.log_slope("id", 1.0, 0.45, 0.0)
    with pytest.raises(HuntError, match="outside"):
        found.log_slope("id", 1.0, 0.95, 0.6)
