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
LICON_PITCH = r.LICON_1 + r.LICON_2          # between rows of licons in a head
MCON_PITCH = r.CT_1 + r.CT_2                 # between rows of mcons in a head
SEGMENT_GAP = 600            # between segments; two of the narrowest still put A and B 1 um apart
RING_GAP = 600               # ring's inner edge to the diffusion or the lead
EXIT_SPACING = 1000          # least distance between two exits in x
MAX_HEAD_ROWS = 4            # the rows past the first carry less and less of the current
VIA_REACH = r.VIA_1A // 2 + r.VIA_5A          # met1 past a via landing's centre at the end of the lead


@dataclass(frozen=True)
class Resistor:
    name: str
    width: int               # nm
    length: int              # nm, the whole body, every segment together
    segments: int
    ring: str
    head_rows: int = 1       # rows of contacts in each head, along the segment
    dummy_segments: object = None   # dummy segments at each side; None leaves it to the segment count

    @property
    def segment_length(self):
        return self.length // self.segments

    @property
    def dummies(self):
        """Dummy segments at each side of the row: one when the body is folded, unless told otherwise."""
        if self.dummy_segments is not None:
            return self.dummy_segments
        return 1 if self.segments > 1 else 0

    @property
    def head(self):
        """Contacted diffusion at each end of a segment."""
        return 2 * r.LICON_5C + self.head_rows * r.LICON_1 + (self.head_rows - 1) * r.LICON_2

    @property
    def head_li(self):
        """li1 past the head's centre, along the segment."""
        return max(((self.head_rows - 1) * LICON_PITCH + r.LICON_1) // 2 + r.LI_5,
                   ((self.head_rows - 1) * MCON_PITCH + r.CT_1) // 2 + r.CT_4)

    @property
    def head_metal(self):
        """met1 past the head's centre, along the segment."""
        return ((self.head_rows - 1) * MCON_PITCH + r.CT_1) // 2 + r.MET1_5

    @property
    def lead_width(self):
        """The lead back from the far end of an odd count: as wide as a segment, and never narrower than the met1
        column that a via lands on."""
        return max(p.METAL_COLUMN, self.width - self.width % (2 * r.GRID))


def check(name, w_um, l_um, segments, ring="VSS", head_rows=1, dummies=None):
    """Refuse a resistor that the kit or the layout cannot take; returns it in nm and draws nothing.

    head_rows is the number of contact rows in each head; dummies, 0 or 1, the dummy segments at each side
    (by default one when there is more than one segment).
    """
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise HuntError(f"segments must be a whole number, not {segments!r}")
    if segments < 1:
        raise HuntError(f"segments = {segments}: a resistor needs at least one segment")
    if isinstance(head_rows, bool) or not isinstance(head_rows, int):
        raise HuntError(f"head_rows must be a whole number, not {head_rows!r}")
    if not 1 <= head_rows <= MAX_HEAD_ROWS:
        raise HuntError(f"head_rows = {head_rows}: a head takes 1 to {MAX_HEAD_ROWS} rows of contacts")
    if dummies is not None and (isinstance(dummies, bool) or dummies not in (0, 1)):
        raise HuntError(f"dummies must be 0 or 1 dummy segments at each side, not {dummies!r}")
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
    return Resistor(name, width, length, segments, ring, head_rows, dummies)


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
    diff_y = (first, first + 2 * resistor.head + resistor.segment_length)

    # an odd count ends on the far side, so its last end comes back on a lead right of the row
    right = columns[-1] + width
    lead_x = None
    if resistor.segments % 2:
        a_x = p.snap(columns[resistor.dummies] + width // 2)
        half = resistor.lead_width // 2
        lead_x = p.snap(max(right + SEGMENT_GAP + half, a_x + EXIT_SPACING))
        right = lead_x + half
    inner = (p.TAP_WIDTH, p.TAP_WIDTH, right + RING_GAP, diff_y[1] + RING_GAP)
    return Plan(columns, diff_y, inner, lead_x)


def _head_y(plan, resistor, end):
    """Centre of a segment's head at the bottom or top end."""
    half = resistor.head // 2
    return plan.diff_y[0] + half if end == "bottom" else plan.diff_y[1] - half


# DRAW

def _rows(count, pitch, y):
    """Centres of count rows at pitch, centred on y."""
    return [y + (2 * k - (count - 1)) * pitch // 2 for k in range(count)]


def _head(cell, resistor, x0, x1, y, metal=True):
    """Rows of licons across a head centred on y, its li1 and, unless told otherwise, mcons and a met1 pad."""
    rows = resistor.head_rows
    for row_y in _rows(rows, LICON_PITCH, y):
        p.cut_line(cell, r.LICON, r.LICON_1, r.LICON_2, x0 + r.LICON_5C, x1 - r.LICON_5C, row_y, vertical=False)
    p.rect(cell, r.LI, x0, y - resistor.head_li, x1, y + resistor.head_li)
    if metal:
        for row_y in _rows(rows, MCON_PITCH, y):
            p.cut_line(cell, r.MCON, r.CT_1, r.CT_2, x0 + r.MET1_4, x1 - r.MET1_4, row_y, vertical=False)
        p.rect(cell, r.MET1, x0, y - resistor.head_metal, x1, y + resistor.head_metal)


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
    near_y, far_y = _head_y(layout, resistor, side), _head_y(layout, resistor, far)
    head, head_li, head_metal = resistor.head, resistor.head_li, resistor.head_metal
    y0, y1 = layout.diff_y
    inner = layout.inner
    cell = gdstk.Cell(resistor.name)

    # segments: diffusion, marker over the body, heads
    for x in layout.columns:
        p.rect(cell, r.DIFF, x, y0, x + width, y1)
        p.rect(cell, r.DIFFRES, x, y0 + head, x + width, y1 - head)
    p.rect(cell, r.NSDM, layout.columns[0] - r.NSD_5A, y0 - r.NSD_5A,
           layout.columns[-1] + width + r.NSD_5A, y1 + r.NSD_5A)
    active = layout.columns[resistor.dummies:len(layout.columns) - resistor.dummies]
    for x in active:
        for y in (near_y, far_y):
            _head(cell, resistor, x, x + width, y)

    # dummies: both heads on li1 to the ring's columns beside them, so met1 can pass over
    if resistor.dummies:
        for x, reach in ((layout.columns[0], inner[0] - p.TAP_WIDTH // 2),
                         (layout.columns[-1], inner[2] + p.TAP_WIDTH // 2)):
            for y in (near_y, far_y):
                _head(cell, resistor, x, x + width, y, metal=False)
                p.rect(cell, r.LI, min(reach, x), y - head_li, max(reach, x + width), y + head_li)

    # series joins on met1: the first on the far side, then alternating
    for k in range(resistor.segments - 1):
        y = far_y if k % 2 == 0 else near_y
        p.rect(cell, r.MET1, active[k], y - head_metal, active[k + 1] + width, y + head_metal)

    # A on the first segment's near head, B on the last one's or at the end of the lead
    a_box = (active[0], near_y - head_metal, active[0] + width, near_y + head_metal)
    a_x = p.snap(active[0] + width // 2)
    if layout.lead_x is None:
        b_box = (active[-1], near_y - head_metal, active[-1] + width, near_y + head_metal)
        b_x = p.snap(active[-1] + width // 2)
    else:
        b_x = layout.lead_x
        half = resistor.lead_width // 2
        p.rect(cell, r.MET1, active[-1], far_y - head_metal, b_x + half, far_y + head_metal)
        low, high = sorted((far_y, near_y))
        if side == "top":
            column = (b_x - half, low - head_metal, b_x + half, high + VIA_REACH)
            b_box = (b_x - half, high - head_metal, b_x + half, high + VIA_REACH)
        else:
            column = (b_x - half, low - VIA_REACH, b_x + half, high + head_metal)
            b_box = (b_x - half, low - VIA_REACH, b_x + half, low + head_metal)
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
