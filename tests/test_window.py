import math

import pytest

from hunt.kit import HuntError
from hunt.sizer import window
from hunt.sizer.window import Output

TABLE = {"k": 3, "peak": 25e-6, "msn_margin": 3e-6, "fixed": 10, "per_ib1": 4.05, "limit": 340e-6}
GENERATOR = 25e-6       # A, the generator's own draw in the cases below
RELATIVE = 1e-3         # 0.1% inside or outside an end


def plan(**changes):
    return window.parameters({**TABLE, **changes}, "test.toml")


def flat(currents, sigma=0.0, supply=GENERATOR):
    """Outputs at every corner with one spread and one generator supply."""
    return {corner: Output(iout, supply, sigma) for corner, iout in currents.items()}


def test_ends_by_hand():
    low, high = window.ends(plan(), 0.0, 40e-6)
    assert low == pytest.approx(28e-6 / 3, rel=1e-12)
    assert high == pytest.approx(300e-6 / 22.15, rel=1e-12)


def test_high_end_carries_the_spread():
    low, high = window.ends(plan(), 0.6, 40e-6)
    assert low == pytest.approx(28e-6 / 3, rel=1e-12)
    assert high == pytest.approx(300e-6 / 22.75, rel=1e-12)

    # at IOUT,max on the high end the supply sits on the limit
    result = window.check(flat({"tt": high}, supply=40e-6), plan(), 0.6, 0.0)
    assert result.supply == pytest.approx(340e-6, rel=1e-12)


# EDGES, 0.1% EITHER SIDE, WITH EACH CORNER'S 3 SIGMA
@pytest.mark.parametrize("side, met", [(-1, False), (+1, True)], ids=["outside", "inside"])
def test_low_edge(side, met):
    sigma = 0.02
    lowest = 28e-6 / 3 * (1 + side * RELATIVE) / (1 - 3 * sigma)
    result = window.check({"ss": Output(lowest, GENERATOR, sigma), "ff": Output(11e-6, GENERATOR, 0.01)}, plan(), 0.0)
    assert result.met is met
    assert result.iout_min == pytest.approx(28e-6 / 3 * (1 + side * RELATIVE), rel=1e-12)
    assert result.low_margin == pytest.approx(side * RELATIVE * 28e-6, rel=1e-9)
    assert result.high_margin > 0
    assert ("low end met" in window.report(result)) is met


@pytest.mark.parametrize("spread", [0.0, 0.6])
@pytest.mark.parametrize("side, met", [(+1, False), (-1, True)], ids=["outside", "inside"])
def test_high_edge(side, met, spread):
    sigma = 0.02
    raised = 1 + 3 * sigma
    high = (340e-6 - GENERATOR * raised) / (22.15 + spread)
    highest = high * (1 + side * RELATIVE) / raised
    result = window.check({"ss": Output(10e-6, GENERATOR, 0.01), "ff": Output(highest, GENERATOR, sigma)}, plan(), spread)
    assert result.met is met
    assert result.high == pytest.approx(high, rel=1e-12)
    assert result.iout_max == pytest.approx(high * (1 + side * RELATIVE), rel=1e-12)
    assert result.high_margin == pytest.approx(-side * RELATIVE * high * (22.15 + spread), rel=1e-9)
    assert result.low_margin > 0
    assert ("high end met" in window.report(result)) is met


def test_miss_names_end_and_corner():
    result = window.check(flat({"ss_cold": 9e-6, "ff_hot": 14.5e-6}), plan(), 0.0)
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
    result = window.check(flat(outputs), plan(), 0.0, 0.0)
    assert (result.lowest_corner, result.lowest) == (lowest, 10e-6)
    assert (result.highest_corner, result.highest) == (highest, 12e-6)
    assert result.low_margin == pytest.approx(3 * 10e-6 - 28e-6)
    assert result.supply == pytest.approx(12e-6 * 22.15 + GENERATOR)


# The corner with the higher output binds the low end once its spread is wide enough, and the corner with the
# lower output binds the high end, in either order of the spreads.
@pytest.mark.parametrize("spreads, lowest", [({"a": 0.05, "b": 0.01}, "a"), ({"a": 0.01, "b": 0.05}, "b")])
def test_low_end_binds_where_the_spread_takes_the_output_lowest(spreads, lowest):
    outputs = {"a": Output(9.0e-6, GENERATOR, spreads["a"]), "b": Output(9.2e-6, GENERATOR, spreads["b"])}
    result = window.check(outputs, plan(), 0.0)
    assert result.lowest_corner == lowest
    assert result.iout_min == pytest.approx(outputs[lowest].iout * (1 - 3 * spreads[lowest]))
    assert result.lowest_sigma == spreads[lowest]


@pytest.mark.parametrize("spreads, highest", [({"a": 0.05, "b": 0.01}, "a"), ({"a": 0.01, "b": 0.05}, "b")])
def test_high_end_binds_where_the_spread_takes_the_supply_highest(spreads, highest):
    outputs = {"a": Output(11.0e-6, GENERATOR, spreads["a"]), "b": Output(11.2e-6, GENERATOR, spreads["b"])}
    result = window.check(outputs, plan(), 0.0)
    assert result.highest_corner == highest
    raised = 1 + 3 * spreads[highest]
    assert result.supply == pytest.approx(outputs[highest].iout * raised * 22.15 + GENERATOR * raised)


@pytest.mark.parametrize("supplies, highest", [((20e-6, 40e-6), "b"), ((40e-6, 20e-6), "a")])
def test_high_end_binds_where_the_generator_draws_most(supplies, highest):
    # equal outputs and spreads, so only the generator's own supply tells the corners apart
    outputs = {"a": Output(11e-6, supplies[0], 0.01), "b": Output(11e-6, supplies[1], 0.01)}
    result = window.check(outputs, plan(), 0.0)
    assert result.highest_corner == highest
    assert result.generator == pytest.approx(40e-6 * 1.03)


def test_three_sigma_widens_both_ends():
    outputs = flat({"ss": 10e-6, "ff": 13.2e-6}, sigma=0.1 / 3)
    assert window.check(outputs, plan(), 0.0, 0.0).met

    result = window.check(outputs, plan(), 0.0)
    assert result.iout_min == pytest.approx(9e-6)
    assert result.iout_max == pytest.approx(14.52e-6)
    assert result.generator == pytest.approx(1.1 * GENERATOR)
    assert result.low_margin < 0 and result.high_margin < 0
    assert not result.met


def test_no_outputs_refused():
    with pytest.raises(HuntError, match="no generator outputs"):
        window.check({}, plan(), 0.0)


# REPORTS
def test_generator_outputs(cases):
    assert window.generator_outputs(cases / "window_biasgen.json") == {
        "tt": Output(1.03e-5, 3.9e-5, 0.011), "ss_cold": Output(9.6e-6, 3.6e-5, 0.017),
        "ff_hot": Output(1.12e-5, 4.1e-5, 0.009)}


def test_the_supply_term_comes_from_the_size_report(cases):
    outputs = window.generator_outputs(cases / "window_biasgen.json")
    result = window.check(outputs, plan(), 0.0)
    assert result.highest_corner == "ff_hot"
    assert result.generator == pytest.approx(4.1e-5 * 1.027)
    assert result.supply == pytest.approx(1.12e-5 * 1.027 * 22.15 + 4.1e-5 * 1.027)


@pytest.mark.parametrize("case, message", [
    ("window_missing.json", "cannot read"),
    ("window_garbled.json", "garbled"),
    ("window_no_iout.json", "has no iout"),
    ("window_no_supply.json", "has no supply_current"),
    ("window_no_sigma.json", "has no sigma_relative"),
    ("window_text_sigma.json", "sigma_relative at ss_cold must be a positive spread"),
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
    assert plan() == window.Parameters(3.0, 25e-6, 3e-6, 10.0, 4.05, 340e-6)


@pytest.mark.parametrize("table, message", [
    ({key: value for key, value in TABLE.items() if key != "per_ib1"}, "has no per_ib1"),
    ({**TABLE, "margin": 3e-6}, "unknown key margin"),
    ({**TABLE, "generator": 40e-6}, "unknown key generator"),
    ({**TABLE, "sigma3": 0.066}, "unknown key sigma3"),
    ({**TABLE, "peak": -25e-6}, "'peak' must be a positive number"),
    ({**TABLE, "k": "3"}, "'k' must be a positive number"),
])
def test_parameters_refused(table, message):
    with pytest.raises(HuntError, match=message) as refusal:
        window.parameters(table, "designs/cdu/cdu.toml")
    assert "designs/cdu/cdu.toml" in str(refusal.value)
