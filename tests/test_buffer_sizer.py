import math

import pytest

from hunt.gmid import corners
from hunt.kit import HuntError
from hunt.sizer import buffer, cdu, pending

TT = [corner for corner in corners.read_corners() if corner.name == "tt"]


def tt_figures(result):
    return cdu.analysis_at(result, ("tt", 10e-6))


# REFUSALS
def test_refuses_a_well_forward_bias_just_over_its_limit(cases):
    with pytest.raises(HuntError, match=r"well wn forward biases its sources by 0\.420 V, over the 0\.419 V"):
        buffer.size(cases / "buffer_forward_low.toml", corners=TT)


def test_refuses_a_copy_of_m2_on_w_as_a_positive_loop(cases):
    with pytest.raises(HuntError, match="positive loop at tt.*through MCOPY"):
        buffer.size(cases / "buffer_m2_copy.toml", corners=TT)


def test_refuses_a_corner_list_without_tt():
    cold = [corner for corner in corners.read_corners() if corner.name == "ss_cold"]
    with pytest.raises(HuntError, match="tt must be among the corners"):
        buffer.size("designs/buffer/buffer.toml", corners=cold)


def test_refuses_a_block_that_is_not_a_buffer():
    with pytest.raises(HuntError, match="not a buffer"):
        buffer.size("designs/cdu/cdu.toml", corners=TT)


# SENSE OF THE LOOP
def test_every_path_into_w_falls_as_w_rises(buffer_result):
    figures = tt_figures(buffer_result)["figures"]
    assert figures["sense_total"] < 0
    assert figures["sense MPO"] < 0 and figures["sense MNO"] < 0


# PHASE MARGIN
def test_phase_margin_of_a_loop_that_never_falls_through_one_is_zero():
    frequencies = [1e6, 1e7]
    assert buffer.phase_margin(frequencies, [10.0 + 0j, 2.0 + 0j]) == (None, 0.0)


def test_phase_margin_of_a_single_pole_loop():
    frequencies = cdu.FREQUENCIES
    gain = 1000 / (1 + 1j * frequencies / 1e5)
    crossing, margin = buffer.phase_margin(frequencies, gain)
    assert crossing == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


# OPEN-ITEM KEYS
def test_a_swing_level_leaves_the_open_item_key():
    assert pending.key("saturation M1 +112 mV") == pending.key("saturation M1 -112 mV") == "saturation_M1"
    assert pending.key("saturation M1 +0 mV") == "saturation_M1"
    assert pending.key("drive sink +112 mV") == "drive_sink"


# HAND CALCULATIONS AT TT
def test_rw_from_the_open_output_resistance_and_the_loop_gain(buffer_result):
    # at DC, where the MiM capacitors leave the output open and the loop gain is whole
    tables = cdu.load_tables(TT, "build/gmid")
    built = buffer.circuit(buffer_result.devices, buffer_result.topology, tables, TT[0], 10e-6,
                           buffer_result.cc_farad["nominal"])
    built.solve()
    loop = abs(buffer.loop_gain(built, frequencies=[1.0])[0])
    open_loop = 1 / (built.points["MPO"].gds + built.points["MNO"].gds)
    response, _ = built.ac([1.0], injections={"w": 1.0})
    assert abs(response["w"][0]) == pytest.approx(open_loop / (1 + loop), rel=0.15)


def test_beta_from_rw_and_the_load(buffer_result):
    figures = tt_figures(buffer_result)["figures"]
    load = buffer_result.design.budget["load"]
    hand = figures["beta_open"] * load / (load + figures["rout_w"])
    assert figures["beta"] == pytest.approx(hand, abs=0.001)


def compensation(result):
    """Each side's MiM capacitor with the output device's gate-drain capacitance beside it, in farad."""
    analysis = tt_figures(result)
    return 2 * result.cc_farad["nominal"] + analysis["devices"]["MPO"]["cgd"] + analysis["devices"]["MNO"]["cgd"]


def test_unity_gain_frequency_from_the_input_gm_and_the_compensation(buffer_result):
    analysis = tt_figures(buffer_result)
    devices = analysis["devices"]
    hand = (devices["M3"]["gm"] + devices["M3P"]["gm"]) / (2 * math.pi * compensation(buffer_result))
    assert analysis["figures"]["fu_open"] == pytest.approx(hand, rel=0.35)


@pytest.mark.xfail(strict=True, reason="listed miss: the two-pole model (the Miller pole at the input stages and the "
                   "output pole split by the MiM capacitors) gives 82.6 degrees at tt with W unloaded, the sizer 59.5; "
                   "the folded followers' own loops add a pole near the crossing that two poles do not hold")
def test_phase_margin_from_the_two_poles_and_the_compensation(buffer_result):
    analysis = tt_figures(buffer_result)
    devices = analysis["devices"]
    output_gm = devices["MPO"]["gm"] + devices["MNO"]["gm"]
    gates = devices["MPO"]["cgs"] + devices["MNO"]["cgs"]
    drains = devices["MPO"]["cdb"] + devices["MNO"]["cdb"]
    cc = compensation(buffer_result)
    second = output_gm * cc / (2 * math.pi * (gates * drains + cc * (gates + drains)))
    hand = 90 - math.degrees(math.atan(analysis["figures"]["fu_open"] / second))
    assert analysis["figures"]["pm_open"] == pytest.approx(hand, abs=10)


# RESISTORS IN THE OPERATING POINT
def test_a_resistor_divides_as_ohms_law_says():
    from hunt.sizer.circuit import Circuit
    divider = Circuit([], fixed={"top": 1.0, "bottom": 0.0},
                      resistors=[("upper", "top", "mid", 3e3), ("lower", "mid", "bottom", 1e3)])
    divider.solve()
    assert divider.voltages["mid"] == pytest.approx(0.25, abs=1e-9)
    assert divider.current_into("top") == pytest.approx(-0.25e-3, rel=1e-6)


def test_a_resistor_of_no_ohms_is_refused():
    from hunt.sizer.circuit import Circuit
    with pytest.raises(HuntError, match="a resistor is positive"):
        Circuit([], fixed={"top": 1.0}, resistors=[("short", "top", "mid", 0.0)])


def test_a_device_turned_off_past_the_table_keeps_its_subthreshold_slope():
    import numpy as np
    from hunt.gmid import table
    from hunt.sizer.circuit import Circuit, Transistor
    found = table.load("tt", "nfet_01v8_lvt", "build/gmid")
    device = Transistor("M", "d", "g", "s", "s", found, 1.0, 1.0)
    off = Circuit([device], fixed={"top": 0.6, "g": -0.1, "s": 0.0}, resistors=[("load", "top", "d", 1e3)])
    off.solve()
    current = found.lookup("id", 1.0, 0.0, off.voltages["d"], 0.0)
    slope = found.lookup("gm", 1.0, 0.0, off.voltages["d"], 0.0) / current
    assert off.points["M"].id == pytest.approx(current * np.exp(-0.1 * slope), rel=0.03)
    assert off.points["M"].id < current / 10


def test_a_device_past_the_table_on_another_axis_is_still_refused():
    from hunt.gmid import table
    from hunt.sizer.circuit import Circuit, Transistor
    found = table.load("tt", "nfet_01v8_lvt", "build/gmid")
    device = Transistor("M", "d", "g", "s", "s", found, 1.0, 1.0)
    high = Circuit([device], fixed={"d": 1.3, "g": 0.5, "s": 0.0})
    with pytest.raises(HuntError, match="VDS = 1.300 V is outside"):
        high.solve()
