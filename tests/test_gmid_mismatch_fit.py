import json
import math
from pathlib import Path

import numpy as np
import pytest

from hunt import cli, kit
from hunt.gmid import mismatch
from hunt.kit import HuntError

NFET = kit.DEVICES["nfet_01v8_lvt"]
PLAN = mismatch.Plan(lengths=(1.0, 4.0), pairs=2000)


def run_vectors(sigma_vt, plan, current, gm, seed):
    """Run vectors of PLAN's pairs whose thresholds differ by a known spread, with current and gm functions of the shift."""
    generator = np.random.default_rng(seed)
    values = {}
    for index, length in enumerate(plan.lengths):
        spread = sigma_vt / math.sqrt(plan.width_um * length)
        for pair in range(plan.pairs):
            for side in "ab":
                for unit in range(plan.units):
                    shift = generator.normal(0.0, spread / math.sqrt(2))
                    name = f"@m.x{side}{index}_{pair}_{unit}.m{NFET.model}"
                    values[f"i({name}[id])"] = np.array([current(shift)])
                    values[f"v({name}[vth])"] = np.array([0.5 + shift])
                    values[f"{name}[gm]"] = np.array([gm(shift)])
    return values


def vectors(sigma_vt, beta_share, gm_id=5.0, seed=4):
    """Pairs with beta following the threshold."""
    def current(shift):
        return 1e-5 * math.exp(-gm_id * shift) * (1 + beta_share * shift)
    return run_vectors(sigma_vt, PLAN, current, lambda shift: gm_id * current(shift), seed)


def test_fit_recovers_a_known_threshold_spread():
    fit = mismatch.fit(vectors(sigma_vt=8e-3, beta_share=0.0), NFET, PLAN)
    assert fit["avt_mv_um"] == pytest.approx([8.0, 8.0], rel=0.05)
    assert max(fit["abeta_pct_um"]) < 0.2
    assert fit["gm_id"] == pytest.approx([5.0, 5.0], rel=0.01)


def test_fit_sees_beta_that_follows_the_threshold():
    fit = mismatch.fit(vectors(sigma_vt=8e-3, beta_share=2.0), NFET, PLAN)
    assert fit["abeta_pct_um"] == pytest.approx([1.6, 1.6], rel=0.05)
    assert fit["correlation"] == pytest.approx([1.0, 1.0], abs=0.01)


def test_fit_refuses_a_missing_vector():
    values = vectors(sigma_vt=8e-3, beta_share=0.0)
    del values[f"v(@m.xb1_7_0.m{NFET.model}[vth])"]
    with pytest.raises(HuntError, match=r"lacks @m.xb1_7_0"):
        mismatch.fit(values, NFET, PLAN)


def test_fit_refuses_a_pair_that_does_not_conduct():
    values = vectors(sigma_vt=8e-3, beta_share=0.0)
    values[f"i(@m.xa0_3_0.m{NFET.model}[id])"] = np.array([-1e-9])
    with pytest.raises(HuntError, match="pair 3 at L = 1.0 um does not conduct"):
        mismatch.fit(values, NFET, PLAN)


def unit_vectors(sigma_vt, plan, current_slope=5.0, gm_slope=2.5, seed=5):
    """Pairs of PLAN.units parallel units each, whose current and gm fall with the threshold."""
    return run_vectors(sigma_vt, plan, lambda shift: 1e-5 * math.exp(-current_slope * shift),
                       lambda shift: 5e-5 * math.exp(-gm_slope * shift), seed)


@pytest.mark.parametrize("units", [1, 2])
def test_spreads_recover_known_current_and_gm_slopes(units):
    plan = mismatch.Plan(lengths=(1.0, 4.0), pairs=2000, units=units)
    found = mismatch.spreads(unit_vectors(8e-3, plan), NFET, plan)
    for entry in found:
        # a pair's threshold difference spreads by 8 mV um over sqrt(W L) of one unit, and parallel units average
        sigma_vt = 8e-3 / math.sqrt(plan.width_um * entry["l"] * units)
        assert entry["current"] == pytest.approx(5.0 * sigma_vt, rel=0.05)
        assert entry["gm"] == pytest.approx(2.5 * sigma_vt, rel=0.05)
        assert entry["id"] == pytest.approx(units * 1e-5, rel=0.01)


def test_spreads_refuse_a_missing_unit():
    plan = mismatch.Plan(lengths=(1.0,), pairs=10, units=2)
    values = unit_vectors(8e-3, plan)
    del values[f"@m.xa0_4_1.m{NFET.model}[gm]"]
    with pytest.raises(HuntError, match=r"lacks @m.xa0_4_1"):
        mismatch.spreads(values, NFET, plan)


def test_bias_point_is_read_from_the_run():
    assert mismatch.bias_point({"v(g)": np.array([-0.53]), "v(d)": np.array([-0.6])}, NFET) == {"vgs": -0.53, "vds": -0.6}
    with pytest.raises(HuntError, match=r"lacks v\(d\)"):
        mismatch.bias_point({"v(g)": np.array([0.82])}, NFET)


def test_plan_refuses_a_device_without_a_gate_voltage():
    plan = mismatch.Plan(gate=(("pfet_01v8_lvt", 0.53),))
    assert plan.vgs(kit.DEVICES["pfet_01v8_lvt"]) == 0.53
    with pytest.raises(HuntError, match="no gate voltage for nfet_01v8_lvt"):
        plan.vgs(NFET)


def write_fit(folder, correlation):
    entry = {"lengths": [1.0, 4.0], "avt_mv_um": [8.0, 6.0], "abeta_pct_um": [2.0, 2.0], "correlation": [correlation] * 2}
    (folder / mismatch.FILE).write_text(json.dumps({"format": mismatch.FORMAT, "devices": {"pfet_01v8_lvt": entry}}))
    return mismatch.load(folder)


def test_sigma_of_a_pair_by_hand(tmp_path):
    fit = write_fit(tmp_path, correlation=0.0)
    assert fit.coefficients("pfet_01v8_lvt", 2.5) == pytest.approx((7.0, 2.0, 0.0))
    # 8 mV um and 2 % um at gm/ID 4 /V: sqrt(8^2 + 5^2) mV um over sqrt(4 x 1) um
    assert fit.sigma_vgs("pfet_01v8_lvt", 4.0, 1.0, 4.0) == pytest.approx(1e-3 * math.hypot(8.0, 5.0) / 2.0, rel=1e-9)


@pytest.mark.parametrize("correlation, expected_mv_um", [(1.0, 3.0), (-1.0, 13.0)])
def test_correlated_parts_add_with_their_sign(tmp_path, correlation, expected_mv_um):
    fit = write_fit(tmp_path, correlation)
    assert fit.sigma_vgs("pfet_01v8_lvt", 4.0, 1.0, 4.0) == pytest.approx(1e-3 * expected_mv_um / 2.0, rel=1e-9)


def test_lengths_past_the_fit_are_refused(tmp_path):
    fit = write_fit(tmp_path, correlation=0.0)
    assert fit.coefficients("pfet_01v8_lvt", 4.0)[0] == pytest.approx(6.0)
    for length in (0.99, 4.01):
        with pytest.raises(HuntError, match="outside the mismatch fit"):
            fit.coefficients("pfet_01v8_lvt", length)
    with pytest.raises(HuntError, match="no mismatch fit for nfet_01v8_lvt"):
        fit.coefficients("nfet_01v8_lvt", 2.0)
    with pytest.raises(HuntError, match="must be positive"):
        fit.sigma_vgs("pfet_01v8_lvt", -4.0, 1.0, 4.0)


def test_missing_and_garbled_fits_are_refused(tmp_path):
    with pytest.raises(HuntError, match="cannot read the mismatch fit"):
        mismatch.load(tmp_path)
    (tmp_path / mismatch.FILE).write_text("{ not json")
    with pytest.raises(HuntError, match="garbled mismatch fit"):
        mismatch.load(tmp_path)
    (tmp_path / mismatch.FILE).write_text(json.dumps({"format": mismatch.FORMAT, "devices": {"pfet_01v8_lvt": {"lengths": [1.0]}}}))
    with pytest.raises(HuntError, match="garbled mismatch fit for pfet_01v8_lvt"):
        mismatch.load(tmp_path)


# COMMAND LINE
def test_lookup_command(capsys):
    assert cli.main(["lookup", "tt", "nfet_01v8_lvt", "gm/id", "id/w", "--l", "1", "--gm-id", "12", "--vds", "0.6"]) == 0
    printed = capsys.readouterr().out
    assert "gm/id = 12" in printed and "id/w = " in printed


def test_lookup_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["lookup", "nocorner", "nfet_01v8_lvt", "id", "--l", "1", "--vgs", "0.6", "--vds", "0.6"]) == 2
    assert "unknown corner 'nocorner'" in capsys.readouterr().err


@pytest.mark.parametrize("correlation, expected_pct", [(0.0, math.hypot(2.0, 2.0) / 2), (1.0, 0.0), (-1.0, 2.0)])
def test_gm_and_current_ratios_by_hand(tmp_path, correlation, expected_pct):
    fit = write_fit(tmp_path, correlation)

    # 8 mV um times a slope of 2.5 /V is 2 % um, against 2 % um of beta, over sqrt(4 x 1) um
    assert fit.gm_ratio("pfet_01v8_lvt", 4.0, 1.0, 2.5) == pytest.approx(1e-2 * expected_pct, abs=1e-12)
    assert fit.current_ratio("pfet_01v8_lvt", 4.0, 1.0, 2.5) == pytest.approx(1e-2 * expected_pct, abs=1e-12)
    assert fit.sigma_vgs("pfet_01v8_lvt", 4.0, 1.0, 2.5) == pytest.approx(1e-2 * expected_pct / 2.5, abs=1e-12)


def test_ratios_refuse_bad_inputs(tmp_path):
    fit = write_fit(tmp_path, correlation=0.0)
    with pytest.raises(HuntError, match="gm/ID must be positive"):
        fit.current_ratio("pfet_01v8_lvt", 4.0, 1.0, 0.0)
    with pytest.raises(HuntError, match="slope finite"):
        fit.gm_ratio("pfet_01v8_lvt", 4.0, 1.0, float("nan"))
    with pytest.raises(HuntError, match="outside the mismatch fit"):
        fit.gm_ratio("pfet_01v8_lvt", 4.0, 4.01, 2.5)


# FIT FILE ENTRIES
TABLES = Path(__file__).parents[1] / "build" / "gmid"


def real_fit():
    return json.loads((TABLES / mismatch.FILE).read_text())


def changed(folder, device, key, value):
    """The real fit with one field of DEVICE set to VALUE, written to FOLDER."""
    data = real_fit()
    if key is None:
        data["devices"][device] = value
    elif isinstance(value, tuple):
        index, entry = value
        data["devices"][device][key][index] = entry
    else:
        data["devices"][device][key] = value
    (folder / mismatch.FILE).write_text(json.dumps(data))
    return folder


def refused(folder, device, field):
    with pytest.raises(HuntError) as raised:
        mismatch.load(folder)
    message = str(raised.value)
    assert str(folder / mismatch.FILE) in message and device in message and field in message, message
    return message


def test_real_fit_loads():
    fit = mismatch.load(TABLES)
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        avt, abeta, correlation = fit.coefficients(device, 1.0)
        assert avt > 0 and abeta >= 0 and -1 <= correlation <= 1


def test_absent_device_is_refused_when_asked_for(tmp_path):
    data = real_fit()
    del data["devices"]["pfet_01v8_lvt"]
    (tmp_path / mismatch.FILE).write_text(json.dumps(data))
    fit = mismatch.load(tmp_path)
    assert fit.coefficients("nfet_01v8_lvt", 1.0)[0] > 0
    with pytest.raises(HuntError, match="no mismatch fit for pfet_01v8_lvt"):
        fit.coefficients("pfet_01v8_lvt", 1.0)


@pytest.mark.parametrize("entry", [[1.0, 2.0], "nfet", None])
def test_entry_that_is_not_a_table_is_refused(tmp_path, entry):
    assert "a table expected" in refused(changed(tmp_path, "nfet_01v8_lvt", None, entry), "nfet_01v8_lvt", "table")


@pytest.mark.parametrize("key", mismatch.COLUMNS)
@pytest.mark.parametrize("column", [7.0, "7.0", None, {"0": 7.0}, []])
def test_column_that_is_not_a_list_is_refused(tmp_path, key, column):
    refused(changed(tmp_path, "pfet_01v8_lvt", key, column), "pfet_01v8_lvt", f"{key} must be a list of numbers")


@pytest.mark.parametrize("key", mismatch.COLUMNS)
def test_missing_column_is_refused(tmp_path, key):
    data = real_fit()
    del data["devices"]["nfet_01v8_lvt"][key]
    (tmp_path / mismatch.FILE).write_text(json.dumps(data))
    refused(tmp_path, "nfet_01v8_lvt", f"{key} must be a list of numbers, not null")


@pytest.mark.parametrize("key", mismatch.COLUMNS[1:])
def test_short_column_is_refused(tmp_path, key):
    column = real_fit()["devices"]["nfet_01v8_lvt"][key][:-1]
    refused(changed(tmp_path, "nfet_01v8_lvt", key, column), "nfet_01v8_lvt", f"{key} has 5 entries against 6 lengths")


@pytest.mark.parametrize("key", mismatch.COLUMNS)
@pytest.mark.parametrize("entry, shown", [("0.5", '"0.5"'), (True, "true"), (None, "null"), ([0.5], "[0.5]"),
                                          (float("nan"), "NaN"), (float("inf"), "Infinity"),
                                          (float("-inf"), "-Infinity")])
def test_entry_that_is_not_a_number_is_refused(tmp_path, key, entry, shown):
    folder = changed(tmp_path, "pfet_01v8_lvt", key, (2, entry))
    refused(folder, "pfet_01v8_lvt", f"{key}[2] is {shown}, not a finite number")


@pytest.mark.parametrize("key", ["avt_mv_um", "abeta_pct_um"])
def test_negative_coefficient_is_refused(tmp_path, key):
    refused(changed(tmp_path, "nfet_01v8_lvt", key, (3, -1e-9)), "nfet_01v8_lvt", f"{key}[3] is -1e-09")


def test_fit_without_threshold_spread_is_refused(tmp_path):
    refused(changed(tmp_path, "pfet_01v8_lvt", "avt_mv_um", (0, 0.0)), "pfet_01v8_lvt", "avt_mv_um[0] is 0")
    assert mismatch.load(changed(tmp_path, "pfet_01v8_lvt", "avt_mv_um", (0, 1e-9))).coefficients("pfet_01v8_lvt", 0.35)[0] == 1e-9


def test_beta_spread_of_zero_is_kept(tmp_path):
    fit = mismatch.load(changed(tmp_path, "nfet_01v8_lvt", "abeta_pct_um", (0, 0)))
    assert fit.coefficients("nfet_01v8_lvt", 0.35)[1] == 0


@pytest.mark.parametrize("correlation", [1.5, -1.5, 1 + 1e-12, -1 - 1e-12])
def test_correlation_past_one_is_refused(tmp_path, correlation):
    refused(changed(tmp_path, "pfet_01v8_lvt", "correlation", (1, correlation)), "pfet_01v8_lvt",
            f"correlation[1] is {correlation:g}, outside -1 to +1")


@pytest.mark.parametrize("correlation", [1.0, -1.0])
def test_correlation_of_one_is_kept(tmp_path, correlation):
    fit = mismatch.load(changed(tmp_path, "pfet_01v8_lvt", "correlation", (1, correlation)))
    assert fit.coefficients("pfet_01v8_lvt", 0.5)[2] == correlation


@pytest.mark.parametrize("lengths", [[0.5, 0.35, 1.0, 2.0, 4.0, 8.0], [0.35, 0.5, 1.0, 2.0, 8.0, 4.0],
                                     [0.35, 0.5, 1.0, 1.0, 4.0, 8.0], [0.0, 0.5, 1.0, 2.0, 4.0, 8.0],
                                     [-0.35, 0.5, 1.0, 2.0, 4.0, 8.0]])
def test_lengths_out_of_order_or_not_positive_are_refused(tmp_path, lengths):
    refused(changed(tmp_path, "nfet_01v8_lvt", "lengths", lengths), "nfet_01v8_lvt",
            "lengths must be positive and strictly increasing")


def test_lengths_just_apart_are_kept(tmp_path):
    fit = mismatch.load(changed(tmp_path, "nfet_01v8_lvt", "lengths", [1e-9, 0.5, 1.0, 2.0, 4.0, 4.0 + 1e-9]))
    assert fit.coefficients("nfet_01v8_lvt", 1.0)[0] > 0
