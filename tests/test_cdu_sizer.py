import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from hunt import cli, netlist
from hunt.gmid import corners, mismatch, table
from hunt.kit import HuntError
from hunt.sizer import cdu, pending, topology, window
from hunt.sizer.circuit import Circuit, Transistor
from hunt.sizer.design import load as load_design

DESIGN = "designs/cdu/cdu.toml"
SOURCES = ("MPB", "MI_p", "MI_n", "MZ", "MIB", "MIA", "MIW", "MPR", "MIR", "ML1_p", "ML2_p", "ML1_n", "ML2_n", "MPC")


def two_corners():
    return [corner for corner in corners.read_corners() if corner.name in ("tt", "fs_cold")]


def analysis(result, corner="tt", ibias=10e-6):
    for entry in result.analyses:
        if entry["corner"] == corner and math.isclose(entry["ibias"], ibias):
            return entry
    raise AssertionError(f"no analysis at {corner}, {ibias}")


# COVERAGE
def test_every_corner_at_10ua_and_the_bias_range_at_three(cdu_result):
    fixed = [entry for entry in cdu_result.analyses if not entry["generator"]]
    points = {(entry["corner"], round(entry["ibias"] * 1e6)) for entry in fixed}
    locked = {corner.name for corner in corners.read_corners()}
    assert {(name, 10) for name in locked} <= points
    assert {(name, ibias) for name in ("tt", "ss_cold", "ff_hot") for ibias in (7, 14)} <= points
    assert len(fixed) == len(points) == len(locked) + 6


def test_every_miss_names_its_corner_and_stands_in_pending(cdu_result):
    for check in cdu_result.misses:
        assert check.corner in {corner.name for corner in corners.read_corners()} | {cdu.EVERY_CORNER}
        assert check.margin < 0
    pending.check(cdu_result, "signoff/pending")


# REFUSALS
def test_vref_over_its_limit_at_one_corner_is_refused_naming_it(capsys):
    result = cdu.size("tests/cases/cdu_vref_high.toml", corners=two_corners())
    assert {(check.corner, check.figure) for check in result.misses if check.figure == "vref"} == {("fs_cold", "vref")}
    assert "misses at fs_cold: vref" in cdu.summary(result)


def test_a_design_that_misses_is_not_written_as_sized(tmp_path, capsys):
    output = tmp_path / "cdu.json"
    status = cli.main(["size", "cdu", "-o", str(output)])
    assert status == 2
    assert "not sized" in capsys.readouterr().err
    assert '"sized": false' in output.read_text()


def test_a_missing_design_file_is_refused(tmp_path):
    with pytest.raises(HuntError, match="cannot read the design file"):
        load_design(tmp_path / "absent.toml")


def test_a_topology_with_a_fixed_size_is_refused(tmp_path):
    path = tmp_path / "fixed.spice"
    path.write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8_lvt l=1 units={n_m1}\n.ends x\n")
    with pytest.raises(HuntError, match="sizes in a topology are symbols"):
        topology.read(path)


# WORST CORNER AND OPEN ITEMS
@pytest.mark.parametrize("values", [{"tt": 0.99, "ss_hot": 0.97}, {"ss_hot": 0.97, "tt": 0.99}])
def test_worst_picks_the_smallest_in_either_order(values):
    assert table.extreme(values, "min") == ("ss_hot", 0.97)
    assert table.extreme(values, "max") == ("tt", 0.99)


def test_worst_refuses_an_empty_set_and_a_bad_pick():
    with pytest.raises(HuntError, match="no figure"):
        table.extreme({}, "min")
    with pytest.raises(HuntError, match="'max' or 'min'"):
        table.extreme({"tt": 1.0}, "lowest")


def test_a_margin_just_below_zero_is_a_miss():
    assert cdu.Check("tt", 1e-5, "bw_p", 20e6, 20e6, 0.0).met
    assert not cdu.Check("tt", 1e-5, "bw_p", 20e6 - 1, 20e6, -1.0).met


def test_pending_key_is_the_same_at_every_input_level():
    assert pending.key("range p +25 uA alpha") == pending.key("range p -25 uA alpha") == "range_p_alpha"
    assert pending.key("saturation MIR") == "saturation_MIR"


def test_pending_refuses_a_missing_row_and_a_stale_row(cdu_result, tmp_path):
    rows = (tmp_path / "pending")
    keys = sorted({pending.key(check.figure) for check in cdu_result.misses})
    assert keys
    rows.write_text("".join(f"hunt:size:cdu:{key}  reason\n" for key in keys[1:]))
    with pytest.raises(HuntError, match=f"missed but not in .*{keys[0]}"):
        pending.check(cdu_result, rows)
    rows.write_text("".join(f"hunt:size:cdu:{key}  reason\n" for key in keys) + "hunt:size:cdu:rin_p  reason\n")
    with pytest.raises(HuntError, match="met at every corner: hunt:size:cdu:rin_p"):
        pending.check(cdu_result, rows)
    with pytest.raises(HuntError, match="cannot read"):
        pending.check(cdu_result, tmp_path / "absent")


def test_bandwidth_crossing_of_one_pole():
    frequencies = np.logspace(4, 10, 361)
    magnitude = 1 / np.abs(1 + 1j * frequencies / 20e6)
    assert cdu._crossing(frequencies, magnitude, 1 / math.sqrt(2)) == pytest.approx(20e6, rel=2e-3)
    assert cdu._crossing(frequencies, np.ones_like(frequencies), 1 / math.sqrt(2)) is None


# HAND CALCULATIONS AT TT
def tt_circuit(result):
    tt = [corner for corner in corners.read_corners() if corner.name == "tt"][0]
    tables = cdu.load_tables([tt], "build/gmid")
    built = cdu.circuit(result.devices, result.topology, tables, tt, 10e-6, result.cc_farad[tt.cap])
    built.solve()
    return built


def test_split_error_from_gm_and_ro(cdu_result):
    built = tt_circuit(cdu_result)
    point = built.points
    into_follower = (1 / point["MF_p"].gds) * (1 + (point["MF_p"].gm + point["MF_p"].gmb) / point["MS_p"].gds)
    node_a = 1 / (point["MI_p"].gds + 1 / into_follower)
    boost = point["MB1_p"].gm / (point["MB2_p"].gds + point["ML2_p"].gds)
    hand = point["MS_p"].gm * node_a * boost
    simulated = abs(cdu.loop_gain(built, "p", 0.0, [1.0])[0])
    assert 1 / (1 + hand) == pytest.approx(1 / (1 + simulated), rel=0.2)


def test_input_resistance_of_one_fvf(cdu_result):
    entry = analysis(cdu_result)
    built = tt_circuit(cdu_result)
    follower, source = built.points["MF_p"], built.points["MI_p"]

    # With the loop open the follower's drain sees only MI, so its source is far from 1/gm. The node at A
    # shunts both the open-loop resistance and T alike, so both are taken at DC.
    drain_load = 1 / source.gds
    open_loop = (drain_load + 1 / follower.gds) / (1 + (follower.gm + follower.gmb) / follower.gds)
    hand = open_loop / (1 + abs(cdu.loop_gain(built, "p", 0.0, [1.0])[0]))
    assert entry["figures"]["rin_p"] == pytest.approx(hand, rel=0.2)


def test_z_resistance_is_the_magnitude_of_the_z_impedance(cdu_result):
    built = tt_circuit(cdu_result)
    plain = cdu.figures(built, 0.0)

    # 30 pF at Z turns the impedance at 10 kHz by about 45 degrees, so its real part is far from its magnitude.
    added = 30e-12
    built.capacitors.append(("c_test", "z", "agnd", added))
    loaded = cdu.figures(built, 0.0)
    admittance = 1 / plain["rz"] + 2j * math.pi * cdu.SPOT * (plain["cz"] + added)
    assert loaded["rz"] == pytest.approx(abs(1 / admittance), rel=0.01)
    assert (1 / admittance).real < 0.8 * loaded["rz"]
    assert loaded["cz"] == pytest.approx(plain["cz"] + added, rel=0.01)


def test_supply_current_is_the_sum_of_the_branches(cdu_result):
    entry = analysis(cdu_result)
    branches = sum(entry["devices"][name]["id"] for name in SOURCES)
    assert entry["figures"]["supply_current"] == pytest.approx(branches, rel=1e-3)


def test_three_sigma_of_a_mirror_from_pelgrom(cdu_result):
    entry = analysis(cdu_result)
    sink = cdu_result.devices["MS_n"]
    avt, abeta, correlation = mismatch.load("build/gmid").coefficients("nfet_01v8_lvt", sink.l)
    gm_id = entry["devices"]["MS_n"]["gm_id"]
    area = math.sqrt(sink.width_um * sink.l)

    # In strong inversion gm follows the square law, so its threshold term is half the current's. The kit's
    # mobility term follows the threshold (correlation -1 for the nfet), so it adds to both.
    assert correlation == pytest.approx(-1.0, abs=0.01)
    current = (gm_id * avt * 1e-3 + abeta * 1e-2) / area
    gm = (gm_id / 2 * avt * 1e-3 + abeta * 1e-2) / area
    figures = entry["figures"]
    assert figures["sigma_current_MS_n"] == pytest.approx(current, rel=0.02)
    assert figures["sigma_alpha_n"] == pytest.approx(gm, rel=0.1)
    assert figures["sigma_alpha_p"] == pytest.approx(math.sqrt(2) * gm, rel=0.1)


# SOLVER
def test_a_diode_settles_at_the_tables_vgs():
    found = cdu.load_tables([corners.read_corners()[0]], "build/gmid")["tt"]["nfet_01v8_lvt"]
    diode = Transistor("MD", "d", "d", "vss", "vss", found, 1.0, 2.0)
    built = Circuit([diode], fixed={"vss": 0.0, "vdd": 1.2}, sources=[("vdd", "d", 10e-6)])
    built.solve()
    vgs = built.voltages["d"]
    assert 2.0 * found.lookup("id", 1.0, vgs, vgs, 0.0) == pytest.approx(10e-6, rel=1e-6)


# NETLISTER
def test_netlist_repeats_each_unit_and_breaks_the_loops(cdu_result):
    text = netlist.block_subckt(cdu_result.topology, cdu_result.devices, cdu_result.design.cc_um, "test", cdu.PROBED)
    for name, device in cdu_result.devices.items():
        assert sum(line.startswith(f"X{name}_") for line in text.splitlines()) == device.units
    assert " m=" not in text
    assert "VLOOP_p fd_p a_p dc 0 ac 0" in text and "ILOOP_n 0 fd_n dc 0 ac 0" in text
    assert "XMF_p_1 fd_p vref p aw" in text


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_summary_names_the_worst_corner_in_either_order(order):
    margins = {"ss_hot": -1e6, "tt": -2e6}
    misses = [cdu.Check(corner, 1e-5, "bw_p", 20e6 + margins[corner], 20e6, margins[corner]) for corner in order]
    result = SimpleNamespace(misses=misses, devices={}, analyses=[], design=SimpleNamespace(block="cdu"))
    assert "hunt:size:cdu:bw_p  misses at tt" in cdu.summary(result)


def test_a_garbled_size_file_is_refused(tmp_path):
    path = tmp_path / "cdu.json"
    path.write_text('{"design": "designs/cdu/cdu.toml", "units": ')
    with pytest.raises(HuntError, match="garbled size file"):
        cdu.read_size(path)
    with pytest.raises(HuntError, match="cannot read the size file"):
        cdu.read_size(tmp_path / "absent.json")


# LIMITS ON THEIR SIDE
LOWER = {"loop_gain": "t_p", "bandwidth": "bw_p", "rz": "rz"}          # the figure must reach the limit
UPPER = {"rin": "rin_p", "cz": "cz", "agnd_current": "agnd_current"}    # the figure must stay under it


def sized_with(tmp_path, limits):
    text = open(DESIGN).read()
    for key, value in limits.items():
        text = re.sub(rf"^{key} = .*$", f"{key} = {float(value)!r}", text, flags=re.M)
    path = tmp_path / "cdu.toml"
    path.write_text(text)
    return cdu.size(path, corners=[corner for corner in corners.read_corners() if corner.name == "tt"])


@pytest.mark.parametrize("past", [True, False], ids=["just past", "just inside"])
def test_each_limit_is_judged_on_its_side(cdu_result, tmp_path, past):
    figures = analysis(cdu_result)["figures"]
    step = 1e-3 if past else -1e-3
    limits = {key: figures[name] * (1 + step) for key, name in LOWER.items()}
    limits.update({key: figures[name] * (1 - step) for key, name in UPPER.items()})
    missed = {check.figure for check in sized_with(tmp_path, limits).misses if check.corner == "tt"}
    for name in (*LOWER.values(), *UPPER.values()):
        assert (name in missed) == past, name


# BIAS WINDOW
def test_the_unit_runs_at_the_generators_output_at_every_corner(cdu_result):
    outputs = {corner: output.iout for corner, output in window.generator_outputs(cdu.GENERATOR_REPORT).items()}
    runs = {entry["corner"]: entry["ibias"] for entry in cdu_result.analyses if entry["generator"]}
    assert runs == pytest.approx(outputs)
    assert cdu_result.window["corners"]["met"] and cdu_result.window["mismatch"]["met"]
    figures = {check.figure for check in cdu_result.checks if check.figure.endswith("at generator")}
    assert {"bw_p at generator", "alpha_n_3sigma at generator", "supply_current at generator"} <= figures


def test_a_generator_report_without_a_corner_is_refused(cases):
    with pytest.raises(HuntError, match="has no output at"):
        cdu.size("designs/cdu/cdu.toml", corners=corners.read_corners(), generator=cases / "window_biasgen.json")


def test_a_unit_without_a_window_is_refused(tmp_path):
    text = open("designs/cdu/cdu.toml").read()
    start, end = text.index("[window]"), text.index("[budget]")
    path = tmp_path / "cdu.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(HuntError, match="no \\[window\\]"):
        cdu.size(path)


# MAGNITUDE CHECKS
BUDGET = {"vin_offset": 10e-3, "matched_drains_mv": 20.0, "agnd_current": 2e-6}
K = 3.5
MAGNITUDES = ("v_p", "v_n", "matched drains MS_p:MCp", "matched drains MS_n:MCn", "agnd_current")


def margin_of(checks, figure):
    found = {name: margin for name, _, _, margin in checks}
    return found[figure]


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("level, met", [(10.01e-3, False), (-10.01e-3, False), (9.99e-3, True), (-9.99e-3, True)],
                         ids=["+10.01mV-misses", "-10.01mV-misses", "+9.99mV-passes", "-9.99mV-passes"])
def test_an_input_level_is_judged_by_its_magnitude(side, level, met):
    levels = {"p": 0.0, "n": 0.0, side: level}
    checks = cdu.input_checks(levels["p"], levels["n"], BUDGET)
    assert (margin_of(checks, f"v_{side}") >= 0) == met
    assert margin_of(checks, f"v_{'n' if side == 'p' else 'p'}") > 0


# One pair is set apart by SPACING and the other is held level, so only the pair under test can miss.
@pytest.mark.parametrize("pair", ["MS_p:MCp", "MS_n:MCn"])
@pytest.mark.parametrize("spacing, met", [(20.02e-3, False), (-20.02e-3, False), (19.98e-3, True), (-19.98e-3, True)],
                         ids=["+20.02mV-misses", "-20.02mV-misses", "+19.98mV-passes", "-19.98mV-passes"])
def test_a_drain_spacing_is_judged_by_its_magnitude(pair, spacing, met):
    base = 3e-3
    if pair == "MS_p:MCp":
        v_p, v_n, v_z = base + spacing, base, base
        other = "MS_n:MCn"
    else:
        v_p, v_n, v_z = base, base, base - spacing
        other = "MS_p:MCp"
    checks = cdu.drain_checks(v_p, v_n, v_z, BUDGET)
    assert (margin_of(checks, f"matched drains {pair}") >= 0) == met
    assert margin_of(checks, f"matched drains {other}") == BUDGET["matched_drains_mv"]
    value = {name: value for name, value, _, _ in checks}[f"matched drains {pair}"]
    assert value == pytest.approx(abs(spacing) * 1e3)


@pytest.mark.parametrize("current, met", [(2.001e-6, False), (-2.001e-6, False), (1.999e-6, True), (-1.999e-6, True)],
                         ids=["+2.001uA-misses", "-2.001uA-misses", "+1.999uA-passes", "-1.999uA-passes"])
def test_the_agnd_current_is_judged_by_its_magnitude(current, met):
    figure, value, limit, margin = cdu.agnd_check(current, BUDGET)
    assert (figure, value, limit) == ("agnd_current", current, BUDGET["agnd_current"])
    assert (margin >= 0) == met


@pytest.mark.parametrize("ratio, met", [(K + 1e-3, False), (K - 1e-3, False), (K, True)],
                         ids=["k+0.001-misses", "k-0.001-misses", "exactly-k-passes"])
def test_k_is_met_only_at_k(ratio, met):
    figure, value, limit, margin = cdu.k_check(ratio, K)
    assert (figure, value, limit) == ("k", ratio, K)
    assert (margin >= 0) == met


@pytest.mark.parametrize("call, message", [
    (lambda: cdu.input_checks(0.0, 0.0, {}), "budget has no vin_offset"),
    (lambda: cdu.input_checks(0.0, float("nan"), BUDGET), r"V\(n\) is nan"),
    (lambda: cdu.drain_checks(0.0, 0.0, None, BUDGET), r"V\(z\) is None"),
    (lambda: cdu.drain_checks(0.0, 0.0, 0.0, {"matched_drains_mv": "20"}), "matched_drains_mv is '20'"),
    (lambda: cdu.agnd_check(float("inf"), BUDGET), r"I\(AGND\) is inf"),
    (lambda: cdu.k_check(3.0, None), "k is None"),
], ids=["no-offset-budget", "V(n)-nan", "V(z)-missing", "drain-budget-a-string", "I(AGND)-infinite", "k-missing"])
def test_a_magnitude_check_refuses_a_missing_or_garbled_input(call, message):
    with pytest.raises(HuntError, match=message):
        call()


def test_the_sizer_takes_its_magnitude_checks_from_the_pure_ones(cdu_result):
    for entry in cdu_result.analyses:
        voltages, budget = entry["voltages"], cdu_result.design.budget
        expected = [*cdu.input_checks(voltages["p"], voltages["n"], budget),
                    *cdu.drain_checks(voltages["p"], voltages["n"], voltages["z"], budget),
                    cdu.agnd_check(entry["figures"]["agnd_current"], budget)]
        found = [(check["figure"], check["value"], check["limit"], check["margin"])
                 for check in entry["checks"] if check["figure"] in MAGNITUDES]
        assert found == expected
    members = next(role.members for role in cdu_result.design.roles.values() if role.members)
    k = [check for check in cdu_result.checks if check.figure == "k"]
    assert [(check.corner, check.ibias, check.value, check.limit, check.margin) for check in k] == \
        [(cdu.EVERY_CORNER, None, *cdu.k_check(members["mi_p"] / members["mpb"], cdu_result.design.window.k)[1:])]
