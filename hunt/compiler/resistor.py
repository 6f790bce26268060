"""The kit's n-diffusion resistor, sky130_fd_pr__res_generic_nd, in straight segments inside a p-tap ring."""

import math
from dataclasses import dataclass

import gdstk

from hunt import reading
from hunt.kit import HuntError
from hunt.compiler import primitives as p
from hunt.compiler import rules as r
from hunt.compiler.part import SIDES, Exit, Part

MODEL = "sky130_fd_pr__res_generic_nd"

# PLAN, nm
HEAD = r.LICON_5C + r.LICON_1 + r.LICON_5C   # contacted diffusion at each end of a segment
HEAD_LI = r.LICON_1 // 2 + r.LI_5             # li1 past the head's centre, along the segment
HEAD_METAL = r.CT_1 // 2 + r.MET1_5           # met1 past the head's centre, along the segment
SEGMENT_GAP = 600            # between segments; two of the narrowest still put A and B 1 um apart
RING_GAP = 600               # ring's inner edge to the diffusion or the lead
EXIT_SPACING = 1000          # least distance between two exits in x
VIA_REACH = r.VIA_1A // 2 + r.VIA_5A          # met1 past a via landing's centre at the end of the lead


@dataclass(frozen=True)
class Resistor:
    name: str
    width: int               # nm
    length: int              # nm, the whole body, every segment together
    segments: int
    ring: str

    @property
    def segment_length(self):
        return self.length // self.segments

    @property
    def dummies(self):
        """Dummy segments at each side of the row."""
        return 1 if self.segments > 1 else 0


def check(name, w_um, l_um, segments, ring="VSS"):
    """Refuse a resistor that the kit or the layout cannot take; returns it in nm and draws nothing."""
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise HuntError(f"segments must be a whole number, not {segments!r}")
    if segments < 1:
        raise HuntError(f"segments = {segments}: a resistor needs at least one segment")
    for what, value in (("W", w_um), ("L", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HuntError(f"{what} must be a number of um, not {value!r}")
    width = reading.to_nm(w_um, "W")
    length = reading.to_nm(l_um, "L")
    if width < r.RES_ND_W:
        raise HuntError(f"W = {w_um} um is below the kit's {r.RES_ND_W / 1000:g} um for {MODEL}")
    if length % (segments * r.GRID):
        raise HuntError(f"L = {l_um} um does not split into {segments} segments on the {r.GRID} nm grid")
    piece = length // segments
    if piece < r.RES_ND_L:
        raise HuntError(f"L = {l_um} um in {segments} segments is {piece / 1000:g} um a segment, "
                        f"below the kit's {r.RES_ND_L / 1000:g} um for {MODEL}")
    return Resistor(name, width, length, segments, ring)


# PLAN

@dataclass(frozen=True)
class Plan:
    columns: tuple           # left edge of every segment's diffusion, dummies included
    diff_y: tuple            # bottom and top of every segment's diffusion
    inner: tuple             # inner box of the ring
    lead_x: object           # centre of the lead to the near side, or None


def plan(resistor):
    width = resistor.width
    pitch = width + SEGMENT_GAP
    count = resistor.segments + 2 * resistor.dummies
    first = p.TAP_WIDTH + RING_GAP
    columns = tuple(first + k * pitch for k in range(count))
    diff_y = (first, first + 2 * HEAD + resistor.segment_length)

    # an odd count ends on the far side, so its last end comes back on a lead right of the row
    right = columns[-1] + width
    lead_x = None
    if resistor.segments % 2:
        a_x = p.snap(columns[resistor.dummies] + width // 2)
        lead_x = p.snap(max(right + SEGMENT_GAP + p.METAL_COLUMN // 2, a_x + EXIT_SPACING))
        right = lead_x + p.METAL_COLUMN // 2
    inner = (p.TAP_WIDTH, p.TAP_WIDTH, right + RING_GAP, diff_y[1] + RING_GAP)
    return Plan(columns, diff_y, inner, lead_x)


def _head_y(plan, end):
    """Centre of a segment's head at the bottom or top end."""
    return plan.diff_y[0] + HEAD // 2 if end == "bottom" else plan.diff_y[1] - HEAD // 2


# DRAW

def _head(cell, x0, x1, y, metal=True):
    """Licons across a head centred on y, its li1 and, unless told otherwise, mcons and a met1 pad."""
    p.cut_line(cell, r.LICON, r.LICON_1, r.LICON_2, x0 + r.LICON_5C, x1 - r.LICON_5C, y, vertical=False)
    p.rect(cell, r.LI, x0, y - HEAD_LI, x1, y + HEAD_LI)
    if metal:
        p.cut_line(cell, r.MCON, r.CT_1, r.CT_2, x0 + r.MET1_4, x1 - r.MET1_4, y, vertical=False)
        p.rect(cell, r.MET1, x0, y - HEAD_METAL, x1, y + HEAD_METAL)


def _label(cell, text, box):
    x = (box[0] + box[2]) // 2
    y = (box[1] + box[3]) // 2
    p.label(cell, r.MET1_LABEL, r.MET1_PIN, text, x - x % r.GRID, y - y % r.GRID, box)


def build(resistor, side="top", labels=True):
    """Draw a checked resistor as a part whose A, B and ring exits are on side; writes nothing."""
    if side not in SIDES:
        raise HuntError(f"resistor {resistor.name} exits to the {side}, use {' or '.join(SIDES)}")
    layout = plan(resistor)
    width = resistor.width
    far = "bottom" if side == "top" else "top"
    near_y, far_y = _head_y(layout, side), _head_y(layout, far)
    y0, y1 = layout.diff_y
    inner = layout.inner
    cell = gdstk.Cell(resistor.name)

    # segments: diffusion, marker over the body, heads
    for x in layout.columns:
        p.rect(cell, r.DIFF, x, y0, x + width, y1)
        p.rect(cell, r.DIFFRES, x, y0 + HEAD, x + width, y1 - HEAD)
    p.rect(cell, r.NSDM, layout.columns[0] - r.NSD_5A, y0 - r.NSD_5A,
           layout.columns[-1] + width + r.NSD_5A, y1 + r.NSD_5A)
    active = layout.columns[resistor.dummies:len(layout.columns) - resistor.dummies]
    for x in active:
        for y in (near_y, far_y):
            _head(cell, x, x + width, y)

    # dummies: both heads on li1 to the ring's columns beside them, so met1 can pass over
    if resistor.dummies:
        for x, reach in ((layout.columns[0], inner[0] - p.TAP_WIDTH // 2),
                         (layout.columns[-1], inner[2] + p.TAP_WIDTH // 2)):
            for y in (near_y, far_y):
                _head(cell, x, x + width, y, metal=False)
                p.rect(cell, r.LI, min(reach, x), y - HEAD_LI, max(reach, x + width), y + HEAD_LI)

    # series joins on met1: the first on the far side, then alternating
    for k in range(resistor.segments - 1):
        y = far_y if k % 2 == 0 else near_y
        p.rect(cell, r.MET1, active[k], y - HEAD_METAL, active[k + 1] + width, y + HEAD_METAL)

    # A on the first segment's near head, B on the last one's or at the end of the lead
    a_box = (active[0], near_y - HEAD_METAL, active[0] + width, near_y + HEAD_METAL)
    a_x = p.snap(active[0] + width // 2)
    if layout.lead_x is None:
        b_box = (active[-1], near_y - HEAD_METAL, active[-1] + width, near_y + HEAD_METAL)
        b_x = p.snap(active[-1] + width // 2)
    else:
        b_x = layout.lead_x
        half = p.METAL_COLUMN // 2
        p.rect(cell, r.MET1, active[-1], far_y - HEAD_METAL, b_x + half, far_y + HEAD_METAL)
        low, high = sorted((far_y, near_y))
        if side == "top":
            column = (b_x - half, low - HEAD_METAL, b_x + half, high + VIA_REACH)
            b_box = (b_x - half, high - HEAD_METAL, b_x + half, high + VIA_REACH)
        else:
            column = (b_x - half, low - VIA_REACH, b_x + half, high + HEAD_METAL)
            b_box = (b_x - half, low - VIA_REACH, b_x + half, low + HEAD_METAL)
        p.rect(cell, r.MET1, *column)

    # p-tap ring on the body net; its exit left of A
    outer = p.guard_ring(cell, "p", *inner)
    ring_x = a_x - EXIT_SPACING
    ring_y = outer[3] - p.TAP_WIDTH // 2 if side == "top" else outer[1] + p.TAP_WIDTH // 2

    if labels:
        _label(cell, "A", a_box)
        _label(cell, "B", b_box)
        half = p.TAP_WIDTH // 2
        _label(cell, resistor.ring, (ring_x - half, ring_y - half, ring_x + half, ring_y + half))

    exits = (Exit("A", a_x, near_y, "met1", side), Exit("B", b_x, near_y, "met1", side),
             Exit(resistor.ring, ring_x, ring_y, "met1", side))
    return Part(cell=cell, box=outer, ports=("A", "B", resistor.ring), exits=exits)
