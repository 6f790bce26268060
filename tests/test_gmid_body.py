import math
import re
from pathlib import Path

import pytest

from hunt.gmid import corners, spice, table

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "gmid"
CORNERS = corners.read_corners(sorted(ROOT.glob("signoff/*.limits.toml")))
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MODELS = Path("sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
BIAS = {"vgs": 0.6, "vds": 0.6}

# BSIM4 constants for the surface potential
THERMAL_VOLTAGE = 8.617087e-5 * 300.15
NI = 1.45e10                     # cm^-3 at 300.15 K


def vth(device_table, length, vsb):
    return device_table.lookup("vth", length, BIAS["vgs"], BIAS["vds"], vsb)


# SIGN AT EVERY CORNER
@pytest.mark.parametrize("length", [1.0, 4.0])
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_reverse_bias_raises_vth(corner, device, length):
    device_table = table.load(corner.name, device, root=TABLES)
    reverse, zero, forward = (vth(device_table, length, vsb) for vsb in (0.6, 0.0, -0.3))
    assert reverse > zero > forward, f"{device} at {corner.name}, L = {length:g} um: {reverse:.4f}, {zero:.4f}, {forward:.4f} V"


# SIZE AGAINST THE MODEL CARD
def model_cards(model):
    text = (spice.kit_root() / MODELS).read_text()
    pattern = rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\s*\n((?:[ \t]*\+.*\n)+)"
    cards = []
    for body in re.findall(pattern, text, re.M | re.I):
        card = {}
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", body):
            try:
                card[name.lower()] = float(value)
            except ValueError:
                card[name.lower()] = value
        cards.append(card)
    return cards


def binned(card, name, length_m, width_m):
    """A parameter with its L, W and LW binning terms, as BSIM4 applies them."""
    unit = 1e-6 if card.get("binunit", 1.0) == 1.0 else 1.0
    value = card[name]
    for prefix, factor in (("l", unit / length_m), ("w", unit / width_m), ("p", unit * unit / (length_m * width_m))):
        value += card.get(prefix + name, 0.0) * factor
    return value


def test_body_shift_matches_the_model_card():
    length_um, finger_um, vsb = 6.5, 2.0, 0.6
    length_m, width_m = 1e-6 * length_um, 1e-6 * finger_um

    # With ngbehavior=hsa the bin is picked by the width of one finger.
    cards = [card for card in model_cards("nlowvt_model")
             if card["lmin"] <= length_m < card["lmax"] and card["wmin"] <= width_m < card["wmax"]]
    assert len(cards) == 1, f"{len(cards)} bins of nlowvt_model hold L = {length_um} um, W = {finger_um} um"
    card = cards[0]

    # Drawn sizes stand in for Leff and Weff, which are at most 52 nm smaller and move K1 by about 0.1%.
    k1, k2, ndep = (binned(card, name, length_m, width_m) for name in ("k1", "k2", "ndep"))
    phin = binned(card, "phin", length_m, width_m) if "phin" in card else 0.0
    phis = 0.4 + THERMAL_VOLTAGE * math.log(ndep / NI) + phin

    # BSIM4 subtracts K2 times VBS, so K2 adds with VSB.
    hand = k1 * (math.sqrt(phis + vsb) - math.sqrt(phis)) + k2 * vsb

    device_table = table.load("tt", "nfet_01v8_lvt", root=TABLES)
    shift = vth(device_table, length_um, vsb) - vth(device_table, length_um, 0.0)
    figures = f"K1 {k1:.4f}, K2 {k2:.4f}, PHIs {phis:.4f} V: hand {1e3 * hand:.1f} mV, table {1e3 * shift:.1f} mV"
    print(figures)
    assert shift == pytest.approx(hand, rel=0.15), figures


# THE FOLLOWERS' EDGE
@pytest.mark.parametrize("device", DEVICES)
def test_lookup_just_past_the_followers_edge(device):
    device_table = table.load("ff_hot", device, root=TABLES)
    for length in (1.0, 4.0):
        low, edge, high = (vth(device_table, length, vsb) for vsb in (0.6, 0.632, 0.7))
        assert low < edge < high, f"{device} at ff_hot, L = {length:g} um: {low:.4f}, {edge:.4f}, {high:.4f} V"
