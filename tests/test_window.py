import math

import pytest

from hunt.kit import HuntError
from hunt.sizer import window

TABLE = {"k": 3, "peak": 25e-6, "msn_margin": 3e-6, "fixed": 10, "per_ib1": 4.05,
         "generator": 40e-6, "limit": 340e-6, "sigma3": 0.0}
NANO = 1e-9


def plan(**changes):
    return window.parameters({**TABLE, **changes}, "test.toml")


def test_ends_by_hand():
    low, high = window.ends(plan(), 0.0)
    assert low == pytest.approx(28e-6 / 3, rel=1e-12)
    assert high == pytest.approx(300e-6 / 22.15, rel=1e-12)


def test_high_end_carries_the_spread():
    low, high = window.ends(plan(), 0.6)
    assert low == pytest.approx(28e-6 / 3, rel=1e-12)
    assert high == pytest.approx(300e-6 / 22.75, rel=1e-12)

    # at IOUT,max on the high end the supply sits on the limit
    result = window.check({"tt": high}, plan(), 0.6)
    assert result.supply == pytest.approx(340e-6, rel=1e-12)


# EDGES
@pytest.mark.parametrize("step, met", [(-NANO, False), (NANO, True)])
def test_low_edge(step, met):
    lowest = (28e-6 + step) / 3
    result = window.check({"ss": lowest, "ff": 12e-6}, plan(), 0.0)
    assert result.met is met
    assert result.low_margin == pytest.approx(step, abs=1e-13)
    assert result.high_margin > 0
    assert ("low end met" in window.report(result)) is met


@pytest.mark.parametrize("spread", [0.0, 0.6])
@pytest.mark.parametrize("step, met", [(NANO, False), (-NANO, True)])
def test_high_edge(step, met, spread):
    highest = (300e-6 + step) / (22.15 + spread)
    result = window.check({"ss": 10e-6, "ff": highest}, plan(), spread)
    assert result.met is met
    assert result.supply == pytest.approx(340e-6 + step, abs=1e-13)
    assert result.high_margin == pytest.approx(-step, abs=1e-13)
    assert result.low_margin > 0
    assert ("high end met" in window.report(result)) is met


def test_miss_names_end_and_corner():
    result = window.check({"ss_cold": 9e-6, "ff_hot": 14e-6}, plan(), 0.0)
    text = window.report(result)
    assert "low end missed at ss_cold" in text
    assert "high end missed at ff_hot" in text
    assert not result.met


# CORNER PICKS
@pytest.mark.parametrize("outputs, lowest, highest", [
    ({"ss": 10e-6, "tt": 11e-6, "ff": 12e-6}, "ss", "ff"),
    ({"ss": 12e-6, "tt": 11e-6, "ff": 10e-6}, "ff", "ss"),
])
def test_corner_picks(outputs, lowest, highest):
    result = window.check(outputs, plan(), 0.0)
    assert (result.lowest_corner, result.lowest) == (lowest, 10e-6)
    assert (result.highest_corner, result.highest) == (highest, 12e-6)
    assert result.low_margin == pytest.approx(3 * 10e-6 - 28e-6)
    assert result.supply == pytest.approx(12e-6 * 22.15 + 40e-6)


def test_sigma3_widens_both_ends():
    outputs = {"ss": 10e-6, "ff": 13.2e-6}
    assert window.check(outputs, plan(), 0.0).met

    result = window.check(outputs, plan(sigma3=0.1), 0.0)
    assert result.iout_min == pytest.approx(9e-6)
    assert result.iout_max == pytest.approx(14.52e-6)
    assert result.low_margin < 0 and result.high_margin < 0
    assert not result.met


def test_no_outputs_refused():
    with pytest.raises(HuntError, match="no generator outputs"):
        window.check({}, plan(), 0.0)


# REPORTS
def test_generator_outputs(cases):
    assert window.generator_outputs(cases / "window_biasgen.json") == {"tt": 1.03e-5, "ss_cold": 9.6e-6, "ff_hot": 1.12e-5}


@pytest.mark.parametrize("case, message", [
    ("window_missing.json", "cannot read"),
    ("window_garbled.json", "garbled"),
    ("window_no_iout.json", "has no iout"),
    ("window_zero_iout.json", "must be a positive current"),
    ("window_repeated_corner.json", "corner tt appears twice"),
    ("window_wrong_block.json", "size report of biasgen expected"),
])
def test_generator_report_refused(cases, case, message):
    with pytest.raises(HuntError, match=message) as refusal:
        window.generator_outputs(cases / case)
    assert case in str(refusal.value)


def test_buffer_spread(cases):
    # largest iq at 10 uA is ff_hot's 26 uA against tt's 20 uA, and tt at 14 uA is left out
    spread = window.buffer_spread(cases / "window_buffer.json")
    assert math.isclose(spread, (26e-6 - 20e-6) / 10e-6, rel_tol=1e-12)


@pytest.mark.parametrize("case, message", [
    ("window_buffer_no_tt.json", "no analysis at tt and 10 uA"),
    ("window_garbled.json", "garbled"),
    ("window_missing.json", "cannot read"),
])
def test_buffer_report_refused(cases, case, message):
    with pytest.raises(HuntError, match=message):
        window.buffer_spread(cases / case)


# PARAMETERS
def test_parameters():
    assert plan() == window.Parameters(3.0, 25e-6, 3e-6, 10.0, 4.05, 40e-6, 340e-6, 0.0)


@pytest.mark.parametrize("table, message", [
    ({key: value for key, value in TABLE.items() if key != "per_ib1"}, "has no per_ib1"),
    ({**TABLE, "margin": 3e-6}, "unknown key margin"),
    ({**TABLE, "peak": -25e-6}, "'peak' must be a positive number"),
    ({**TABLE, "k": "3"}, "'k' must be a positive number"),
    ({**TABLE, "sigma3": 0.5}, "'sigma3' must be a number from 0 up to 0.5"),
    ({**TABLE, "generator": 340e-6}, "leaves nothing above the generator"),
])
def test_parameters_refused(table, message):
    with pytest.raises(HuntError, match=message) as refusal:
        window.parameters(table, "designs/cdu/cdu.toml")
    assert "designs/cdu/cdu.toml" in str(refusal.value)
