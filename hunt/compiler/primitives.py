"""HUNT's own sky130A primitives: contacts, fingers, taps, guard rings and via stacks."""

import gdstk

from hunt.compiler import rules as r

# Coordinates are integer nanometres; gdstk gets micrometres.
UM = 1e-3

SD_WIDTH = r.LICON_1 + 2 * r.LICON_11            # contacted source or drain between two gates
METAL_COLUMN = r.VIA_1A + 2 * r.VIA_4A            # met1 column that takes mcon and via1
TAP_WIDTH = 500                                   # tap strips and rings
BAR_HEIGHT = r.LICON_1 + 2 * r.LICON_8A          # poly bar above the fingers
PAD = r.LICON_1 + 2 * r.LI_5                      # li1 pad on a poly contact
WELL_MARGIN = max(r.DIFFTAP_8, r.DIFFTAP_10)      # n-well around p-diffusion or n-tap


def snap(value):
    """Round a centre down onto the manufacturing grid."""
    return value - value % r.GRID


def rect(cell, layer, x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
    cell.add(gdstk.rectangle((x0 * UM, y0 * UM), (x1 * UM, y1 * UM), layer=layer[0], datatype=layer[1]))


def label(cell, layer, pin, text, x, y, box):
    cell.add(gdstk.Label(text, (x * UM, y * UM), layer=layer[0], texttype=layer[1]))
    rect(cell, pin, *box)


def cuts(count_span, size, space):
    """How many cuts of size and space fit in a span, and the margin that centres them."""
    count = max(0, (count_span + space) // (size + space))
    used = count * size + (count - 1) * space if count else 0
    return count, (count_span - used) // 2


def cut_line(cell, layer, size, space, start, stop, across, vertical=True):
    """A line of square cuts centred between start and stop, centred on across."""
    count, margin = cuts(stop - start, size, space)
    if count == 0:
        raise ValueError(f"no room for a cut on {layer} between {start} and {stop}")
    margin -= margin % r.GRID
    low = across - size // 2
    for index in range(count):
        along = start + margin + index * (size + space)
        if vertical:
            rect(cell, layer, low, along, low + size, along + size)
        else:
            rect(cell, layer, along, low, along + size, low + size)
    return start + margin, start + margin + count * size + (count - 1) * space


# DIFFUSION CONTACTS

def sd_contact(cell, x_centre, y0, y1):
    """Licons, li1, mcons and a met1 column on a source or drain between y0 and y1.

    Returns the y range of the met1 over the contacts, which the caller extends to its strap.
    """
    first, last = cut_line(cell, r.LICON, r.LICON_1, r.LICON_2, y0 + r.LICON_5C, y1 - r.LICON_5C, x_centre)
    li_bottom, li_top = first - r.LI_5, last + r.LI_5
    rect(cell, r.LI, x_centre - r.LI_1 // 2, li_bottom, x_centre + r.LI_1 // 2, li_top)
    low, high = cut_line(cell, r.MCON, r.CT_1, r.CT_2, li_bottom, li_top, x_centre)
    bottom, top = _min_area(low - r.MET1_5, high + r.MET1_5, METAL_COLUMN, r.MET1_6)
    rect(cell, r.MET1, x_centre - METAL_COLUMN // 2, bottom, x_centre + METAL_COLUMN // 2, top)
    return bottom, top


def _min_area(low, high, width, area):
    """Stretch a span of the given width symmetrically until it has the area."""
    return _at_least(low, high, r.on_grid(-(-area // width)))


def _at_least(low, high, size):
    """Widen a span symmetrically to size."""
    short = size - (high - low)
    if short <= 0:
        return low, high
    grow = r.on_grid((short + 1) // 2)
    return low - grow, high + grow


# POLY CONTACT

def poly_contact(cell, x_centre, y_bottom):
    """Licon on a poly bar whose bottom edge is y_bottom, with its li1 pad, mcon and npc.

    Returns the met1 pad's box.
    """
    x_centre = snap(x_centre)
    y_centre = y_bottom + BAR_HEIGHT // 2
    half = r.LICON_1 // 2
    rect(cell, r.LICON, x_centre - half, y_centre - half, x_centre + half, y_centre + half)
    rect(cell, r.NPC, x_centre - half - r.LICON_15, y_centre - half - r.LICON_15,
         x_centre + half + r.LICON_15, y_centre + half + r.LICON_15)
    rect(cell, r.LI, x_centre - PAD // 2, y_centre - PAD // 2, x_centre + PAD // 2, y_centre + PAD // 2)
    rect(cell, r.MCON, x_centre - half, y_centre - half, x_centre + half, y_centre + half)
    bottom, top = _min_area(y_centre - half - r.MET1_5, y_centre + half + r.MET1_5, METAL_COLUMN, r.MET1_6)
    box = (x_centre - METAL_COLUMN // 2, bottom, x_centre + METAL_COLUMN // 2, top)
    rect(cell, r.MET1, *box)
    return box


# VIAS

def via1(cell, x, y):
    x, y = snap(x), snap(y)
    half = r.VIA_1A // 2
    rect(cell, r.VIA1, x - half, y - half, x + half, y + half)


def via2(cell, x, y):
    x, y = snap(x), snap(y)
    half = r.VIA2_1A // 2
    rect(cell, r.VIA2, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, top="met3"):
    """An mcon, via1 and via2 on one spot, from li1 up to top, with pads that meet every enclosure."""
    layers = ["li", "met1", "met2", "met3"]
    if top not in layers[1:]:
        raise ValueError(f"a via stack ends on met1, met2 or met3, not {top}")
    reach = layers.index(top)
    half = r.CT_1 // 2
    rect(cell, r.LI, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    rect(cell, r.MCON, x - half, y - half, x + half, y + half)
    pad1 = (METAL_COLUMN // 2, r.VIA_1A // 2 + r.VIA_5A)
    rect(cell, r.MET1, x - pad1[0], y - pad1[1], x + pad1[0], y + pad1[1])
    if reach >= 2:
        via1(cell, x, y)
        pad2 = (r.VIA_1A // 2 + r.MET2_4, r.VIA2_1A // 2 + r.VIA2_4A)
        rect(cell, r.MET2, x - pad2[0] - 20, y - pad2[1], x + pad2[0] + 20, y + pad2[1])
    if reach >= 3:
        via2(cell, x, y)
        edge = r.VIA2_1A // 2 + r.MET3_4
        side = max(edge, r.on_grid(-(-r.MET3_6 // (4 * edge))))
        rect(cell, r.MET3, x - edge, y - side, x + edge, y + side)


# TAPS AND RINGS

def bulk_tap(polarity):
    """The tap that contacts a device's bulk: a p-tap for an nfet, an n-tap for a pfet."""
    return "p" if polarity == "n" else "n"


def tap(cell, doping, x0, y0, x1, y1, span=None):
    """A contacted tap bar, p-tap (doping "p") or n-tap ("n").

    Contacts run along the longer side. span (start, stop) along that side limits the contacts, li1 and met1.
    """
    if doping not in ("p", "n"):
        raise ValueError(f"a tap is p or n, not {doping}")
    implant = r.PSDM if doping == "p" else r.NSDM
    rect(cell, r.TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - r.PSD_5A, y0 - r.PSD_5A, x1 + r.PSD_5A, y1 + r.PSD_5A)
    vertical = (y1 - y0) > (x1 - x0)
    low, high = (y0, y1) if vertical else (x0, x1)
    start, stop = span if span else (low, high)
    across = (x0 + x1) // 2 if vertical else (y0 + y1) // 2
    cut_line(cell, r.LICON, r.LICON_1, r.LICON_2, start + r.LICON_7, stop - r.LICON_7, across, vertical)
    cover = (x0, start, x1, stop) if vertical else (start, y0, stop, y1)
    rect(cell, r.LI, *cover)
    cut_line(cell, r.MCON, r.CT_1, r.CT_2, start + r.MET1_5, stop - r.MET1_5, across, vertical)
    rect(cell, r.MET1, *cover)


def guard_ring(cell, doping, x0, y0, x1, y1):
    """A contacted tap ring whose inner edge is the box x0 y0 x1 y1; returns its outer box."""
    outer = (x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    tap(cell, doping, outer[0], outer[1], outer[2], y0)
    tap(cell, doping, outer[0], y1, outer[2], outer[3])
    tap(cell, doping, outer[0], y0, x0, y1)
    tap(cell, doping, x1, y0, outer[2], y1)
    return outer


def well(cell, x0, y0, x1, y1):
    """An n-well that encloses an n-tap or p-diffusion box by the kit's margin."""
    grow = WELL_MARGIN
    # Widen to NWELL_1: a box under 0.48 um, such as a short tap, would leave the well too narrow.
    x0, x1 = _at_least(x0 - grow, x1 + grow, r.NWELL_1)
    y0, y1 = _at_least(y0 - grow, y1 + grow, r.NWELL_1)
    rect(cell, r.NWELL, x0, y0, x1, y1)


def substrate_tap(cell, x0, y0, length):
    """A p-tap to the substrate: a strip of length nm."""
    tap(cell, "p", x0, y0, x0 + length, y0 + TAP_WIDTH)


def nwell_tap(cell, x0, y0, length):
    """An n-tap in its own n-well, a strip of length nm."""
    tap(cell, "n", x0, y0, x0 + length, y0 + TAP_WIDTH)
    well(cell, x0, y0, x0 + length, y0 + TAP_WIDTH)


# ONE FINGER

def unit_finger(name, polarity, width, length):
    """One contacted finger: source, gate and drain, with its implants, lvtn and, for a pfet, its n-well.

    width and length are nm. The gate contact sits on a poly bar above the diffusion.
    """
    cell = gdstk.Cell(name)
    x0, y0 = 0, 0
    gate_x0 = x0 + SD_WIDTH
    x1 = gate_x0 + length + SD_WIDTH
    y1 = y0 + width
    rect(cell, r.DIFF, x0, y0, x1, y1)
    for centre in (x0 + SD_WIDTH // 2, x1 - SD_WIDTH // 2):
        sd_contact(cell, centre, y0, y1)
    bar_bottom = y1 + r.LICON_14 + 2 * r.LICON_15
    gate_centre = snap(gate_x0 + length // 2)
    bar_x0 = min(gate_x0, gate_centre - PAD // 2)
    bar_x1 = max(gate_x0 + length, gate_centre + PAD // 2)
    rect(cell, r.POLY, gate_x0, y0 - r.POLY_8, gate_x0 + length, bar_bottom)
    rect(cell, r.POLY, bar_x0, bar_bottom, bar_x1, bar_bottom + BAR_HEIGHT)
    poly_contact(cell, gate_centre, bar_bottom)
    implant = r.NSDM if polarity == "n" else r.PSDM
    rect(cell, implant, x0 - r.NSD_5A, y0 - r.NSD_5A, x1 + r.NSD_5A, y1 + r.NSD_5A)
    rect(cell, r.LVTN, x0 - r.LVTN_4B, y0 - r.LVTN_4B, x1 + r.LVTN_4B, y1 + r.LVTN_4B)
    if polarity == "p":
        rect(cell, r.NWELL, x0 - r.DIFFTAP_8, y0 - r.DIFFTAP_8, x1 + r.DIFFTAP_8,
             bar_bottom + BAR_HEIGHT + r.DIFFTAP_8)
    return cell
