import json
from pathlib import Path

import numpy as np
import pytest

from hunt import kit
from hunt.gmid import build, corners, mismatch, spice, sweep, table
from hunt.kit import HuntError

CASES = Path(__file__).parent / "cases"
SMALL = sweep.Grid(lengths=(0.5, 1.0), vgs=(0.0, 1.26, 0.14), vds=(0.0, 1.26, 0.42), vsb=(-0.4, 0.9, 0.65))
FEW = mismatch.Plan(lengths=(0.5, 1.0), pairs=4)
NFET = kit.DEVICES["nfet_01v8_lvt"]


def small_build(output, deck=sweep.DECK, limits="gmid_tt.limits.toml"):
    return build.build(output, [CASES / limits], jobs=2, template=deck, grid=SMALL, plan=FEW, report=lambda line: None)


# BUILD
def test_build_writes_every_table_and_the_fit(tmp_path):
    manifest = small_build(tmp_path / "gmid")
    assert manifest["corners"] == ["tt"]
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        found = table.load("tt", device, tmp_path / "gmid")
        assert found.values["id"].shape == (2, 3, 4, 10)
        assert found.lookup("id", 1.0, 1.26, 1.26, 0.0) > found.lookup("id", 1.0, 0.7, 1.26, 0.0) > 0
    fit = mismatch.load(tmp_path / "gmid")
    assert fit.coefficients("nfet_01v8_lvt", 0.75)[0] > 0
    assert json.loads((tmp_path / "gmid" / "manifest.json").read_text())["library"].startswith("$PDK_ROOT/")


@pytest.mark.parametrize("deck", ["sweep_unsaved.cir", "sweep_error.cir"])
def test_failed_measurement_stops_the_build_and_keeps_the_old_tables(tmp_path, deck):
    output = tmp_path / "gmid"
    output.mkdir()
    (output / "kept").write_text("the tables of the last good build\n")
    with pytest.raises(HuntError, match="the table build stopped"):
        small_build(output, CASES / deck)
    assert (output / "kept").read_text() == "the tables of the last good build\n"
    assert not list(output.rglob("*.npz"))


def test_corner_past_the_tables_supply_is_refused(tmp_path):
    with pytest.raises(HuntError, match="ff_high runs at 1.32 V"):
        small_build(tmp_path / "gmid", limits="gmid_high_vdd.limits.toml")
    assert not (tmp_path / "gmid").exists()


def test_refit_rewrites_the_fit_with_its_bias_point_and_keeps_the_sweeps(tmp_path):
    output = tmp_path / "gmid"
    small_build(output)
    swept = (output / "tt" / "nfet_01v8_lvt.npz").read_bytes()
    (output / mismatch.FILE).write_text("{ stale")
    build.refit(output, [CASES / "gmid_tt.limits.toml"], plan=FEW, report=lambda line: None)
    assert (output / "tt" / "nfet_01v8_lvt.npz").read_bytes() == swept
    fits = json.loads((output / mismatch.FILE).read_text())["devices"]
    assert (fits["nfet_01v8_lvt"]["vgs"], fits["nfet_01v8_lvt"]["vds"]) == (0.82, 0.6)
    assert (fits["pfet_01v8_lvt"]["vgs"], fits["pfet_01v8_lvt"]["vds"]) == (-0.53, -0.6)


def test_refit_needs_built_tables(tmp_path):
    with pytest.raises(HuntError, match="no tables at"):
        build.refit(tmp_path, [CASES / "gmid_tt.limits.toml"], plan=FEW, report=lambda line: None)


def test_mismatch_needs_a_typical_corner(tmp_path):
    with pytest.raises(HuntError, match="no typical corner"):
        small_build(tmp_path / "gmid", limits="gmid_no_typical.limits.toml")


def test_sweep_deck_names_its_corner_and_the_library():
    corner = corners.Corner("ss_cold", "ss", -40.0, 1.14)
    text = sweep.deck(kit.DEVICES["pfet_01v8_lvt"], corner, SMALL)
    assert "sky130.lib.spice\" ss" in text
    assert ".temp -40" in text
    assert "dc vg 0 -1.26 -0.14 vd 0 -1.26 -0.42" in text

    # The pfet's bulk goes above its source for reverse bias, the nfet's below.
    assert "alter vb dc = -0.4" in text and "alter vb dc = 0.9" in text
    text = sweep.deck(NFET, corner, SMALL)
    assert "alter vb dc = 0.4" in text and "alter vb dc = -0.9" in text


# ASSEMBLY OF THE SWEEP'S VECTORS
def plots(grid=SMALL, value=1e-6):
    axes = grid.axes()
    points = len(axes["vgs"]) * len(axes["vds"])
    result = []
    for _ in axes["vsb"]:
        plot = {"v(v-sweep)": np.tile(axes["vgs"], len(axes["vds"]))}
        for index in range(len(axes["l"])):
            for name in sweep.SAVED:
                key = f"@m.x{index}.m{NFET.model}[{name}]"
                key = f"i({key})" if name == "id" else f"v({key})" if name == "vth" else key
                plot[key] = np.full(points, value)
        result.append(plot)
    return result


def test_assembly_of_good_vectors():
    tables = sweep.assemble(plots(), NFET, SMALL)
    assert tables["cgg"].shape == (2, 3, 4, 10)
    assert tables["cgg"][0, 0, 0, 0] == pytest.approx(4e-6)
    assert tables["cgs"][0, 0, 0, 0] == pytest.approx(0.0)


def test_assembly_refuses_a_missing_vector():
    broken = plots()
    del broken[1][f"@m.x1.m{NFET.model}[gds]"]
    with pytest.raises(HuntError, match=r"plot 2 of the sweep lacks x1\[gds\]"):
        sweep.assemble(broken, NFET, SMALL)


def test_assembly_refuses_a_value_that_is_not_a_number():
    broken = plots()
    broken[2][f"@m.x0.m{NFET.model}[gm]"][5] = np.nan
    with pytest.raises(HuntError, match="gm is not a number at 1 points"):
        sweep.assemble(broken, NFET, SMALL)


def test_assembly_refuses_a_missing_plot():
    with pytest.raises(HuntError, match="wrote 2 plots"):
        sweep.assemble(plots()[:2], NFET, SMALL)


def test_assembly_refuses_another_grid():
    broken = plots()
    broken[0]["v(v-sweep)"] = broken[0]["v(v-sweep)"] + 0.01
    with pytest.raises(HuntError, match="does not run over the VGS and VDS grid"):
        sweep.assemble(broken, NFET, SMALL)


def test_assembly_refuses_a_device_that_does_not_conduct():
    with pytest.raises(HuntError, match="not positive"):
        sweep.assemble(plots(value=-1e-6), NFET, SMALL)


# CORNERS
def test_corners_of_several_files_are_joined_once():
    found = corners.read_corners([CASES / "gmid_tt.limits.toml", CASES / "gmid_two.limits.toml"])
    assert [corner.name for corner in found] == ["tt", "ss_cold"]
    assert found[1] == corners.Corner("ss_cold", "ss", -40.0, 1.14)


@pytest.mark.parametrize("case, message", [
    ("gmid_conflict.limits.toml", "corner tt differs"),
    ("gmid_bad_process.limits.toml", "process 'typical' is not one of"),
    ("gmid_no_temp.limits.toml", "has no 'temp'"),
    ("gmid_garbled.limits.toml", "garbled limits file"),
    ("gmid_no_corner.limits.toml", "no corner in"),
    ("gmid_missing.limits.toml", "cannot read the limits file"),
])
def test_bad_limits_are_refused(case, message):
    paths = [CASES / case] if case != "gmid_conflict.limits.toml" else [CASES / "gmid_tt.limits.toml", CASES / case]
    with pytest.raises(HuntError, match=message):
        corners.read_corners(paths)


def test_locked_corners_are_the_seven_of_the_specification():
    root = Path(__file__).parents[1]
    found = corners.read_corners(sorted(root.glob("signoff/*.limits.toml")))
    assert [corner.name for corner in found] == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_cold", "fs_cold"]


# NGSPICE'S LOG
def test_printed_values_are_read_by_lower_case_name():
    log = "Doing analysis at TEMP = 27.000000\n@m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] = 1.25e-04\ni(vdn) = -8.5e-06\n"
    assert spice.printed(log) == {"@m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]": 1.25e-4, "i(vdn)": -8.5e-6}


def test_printed_value_that_is_not_a_number_is_refused():
    with pytest.raises(HuntError, match="ngspice printed gm = nan-ish"):
        spice.printed("gm = nan-ish\n")


@pytest.mark.parametrize("line", ["Error: no such vector gm", "Fatal error: DC Transfer Function: source not in circuit",
                                  "doAnalyses: TRAN:  Timestep too small", "dc simulation(s) aborted",
                                  "measure vgs_at failed!", "Error on line 4 : undefined parameter"])
def test_error_lines_are_found(line):
    assert spice.errors(f"Circuit: sweep\n{line}\nngspice-45 done\n") == [line]


@pytest.mark.parametrize("line", ["Reference value :  1.26000e+00", "No. of Data Rows : 5461",
                                  "Note: Simulation executed from .control section", "Using SPARSE 1.3 as Direct Linear Solver"])
def test_ordinary_lines_are_not_errors(line):
    assert spice.errors(f"{line}\n") == []
