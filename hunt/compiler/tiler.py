"""The tiler: a matched array of unit devices with dummies, straps, trunks and guard rings."""

from dataclasses import dataclass

import gdstk

from hunt.compiler import primitives as p
from hunt.compiler import rules as r
from hunt.compiler.part import Exit, Part

# VERTICAL PLAN OF A ROW, nm
TAP_TO_DIFF = 550            # tap strip to the row's diffusion
DIFF_TO_TRACKS = 450         # diffusion to the first source or drain track
TRACK_WIDTH = 300
TRACK_PITCH = 520
TRACKS_TO_BAR = 400          # last drain track to the poly bars
BAR_TO_TRACKS = 450          # poly bars to the first gate track
ROW_TOP_GAP = 400            # last gate track to the next row's tap strip

# HORIZONTAL PLAN, nm
TRUNK_WIDTH = 400
TRUNK_PITCH = 760
CHANNEL_MARGIN = 400         # between the ring and the trunks, and the trunks and the row
RING_GAP = 600               # ring's inner edge to the diffusion on the right

# A pfet array's n-well to the p-tap ring around it
SUBSTRATE_GAP = r.DIFFTAP_11

# EXITS TO A BLOCK'S ROUTER, nm
EXIT_INSET = 400             # a trunk's via landing inside the array's outer edge
RING_EXIT_INSET = 1000       # the bulk ring's exit left of the ring's right column
SUBSTRATE_EXIT_STEP = 1200   # a pfet array's substrate exit left of its bulk ring's exit


@dataclass(frozen=True)
class Unit:
    device: str
    row: int
    column: int
    x: float                  # centre of the unit's gates, um
    y: float


@dataclass(frozen=True)
class Contact:
    x: int                    # centre, nm
    net: str
    role: str                 # "source" or "drain"


@dataclass(frozen=True)
class Track:
    net: str
    role: str                 # "source", "drain" or "gate"
    y: int                    # centre, nm


@dataclass(frozen=True)
class Trunk:
    net: str
    x: int                    # centre, nm
    roles: tuple              # roles of the tracks it joins


@dataclass(frozen=True)
class Row:
    index: int
    base: int                 # bottom of the row's tap strip
    diff: tuple               # y0, y1 of the diffusion
    owners: tuple             # device index of every poly finger, None for a dummy
    contacts: tuple
    tracks: tuple             # sources and drains below the poly bars, gates above
    bar_y: int


@dataclass(frozen=True)
class Plan:
    """Everything the array needs, placed, before anything is drawn."""
    group: object
    gate_x: tuple             # left edge of every poly finger of a row
    diff_x: tuple
    inner_x: tuple            # inner edges of the ring's columns
    rows: tuple
    top: int                  # bottom of the closing tap strip
    trunks: tuple
    ring_box: tuple           # outer box of the bulk ring
    substrate_box: tuple      # outer box of a pfet array's p-tap ring, or None

    def unit_span(self, column):
        """Left edge of a unit's first finger and right edge of its last, nm."""
        first = 1 + column * self.group.fingers
        return self.gate_x[first], self.gate_x[first + self.group.fingers - 1] + self.group.length

    @property
    def units(self):
        found = []
        for row in self.rows:
            y = (row.diff[0] + row.diff[1]) / 2000.0
            for column, index in enumerate(self.group.grid[row.index]):
                x_left, x_right = self.unit_span(column)
                found.append(Unit(self.group.devices[index].name, row.index, column,
                                  (x_left + x_right) / 2000.0, y))
        return found

    @property
    def dummies(self):
        return [(row.index, side) for row in self.rows for side in ("left", "right")]

    def trunk(self, net):
        return next((trunk for trunk in self.trunks if trunk.net == net), None)


@dataclass
class Array:
    cell: object
    plan: Plan

    @property
    def units(self):
        return self.plan.units

    @property
    def dummies(self):
        """(row, side) of each dummy finger."""
        return self.plan.dummies

    def centroid(self, device):
        mine = [unit for unit in self.units if unit.device == device]
        return (sum(unit.x for unit in mine) / len(mine), sum(unit.y for unit in mine) / len(mine))

    def centre(self):
        xs = [unit.x for unit in self.units]
        ys = [unit.y for unit in self.units]
        return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


# PLAN

def _plan_row(group, index, base, gate_x, diff_x0, pitch):
    row = group.grid[index]
    fingers = group.fingers
    source = group.sources[index]
    y0 = base + p.TAP_WIDTH + TAP_TO_DIFF
    y1 = y0 + group.finger_w
    owners = (None,) + tuple(device for device in row for _ in range(fingers)) + (None,)

    # sources and drains alternate; each dummy has its inner neighbour's net on both sides
    contacts = []
    last = len(gate_x) - 1
    for j in range(len(gate_x) + 1):
        x = diff_x0 + j * pitch + p.SD_WIDTH // 2
        inner = min(max(j, 1), last)
        if (inner - 1) % 2 == 1:
            contacts.append(Contact(x, group.devices[owners[inner - 1]].drain, "drain"))
        else:
            contacts.append(Contact(x, source, "source"))

    # tracks: a tail source first, then drains, below the bars; gates above
    low = [("source", source)] if source != group.ring else []
    low += [("drain", net) for net in dict.fromkeys(group.devices[device].drain for device in row)]
    tracks = [Track(net, role, y1 + DIFF_TO_TRACKS + TRACK_WIDTH // 2 + k * TRACK_PITCH)
              for k, (role, net) in enumerate(low)]
    bar_y = y1 + DIFF_TO_TRACKS + len(low) * TRACK_PITCH + TRACKS_TO_BAR
    gates = list(dict.fromkeys(group.devices[device].gate for device in row))
    tracks += [Track(net, "gate", bar_y + p.BAR_HEIGHT + BAR_TO_TRACKS + TRACK_WIDTH // 2 + k * TRACK_PITCH)
               for k, net in enumerate(gates)]

    return Row(index=index, base=base, diff=(y0, y1), owners=owners, contacts=tuple(contacts),
               tracks=tuple(tracks), bar_y=bar_y)


def plan(group):
    """Place rows, units, dummies, tracks, trunks and rings of a checked group."""
    length, fingers = group.length, group.fingers
    pitch = length + p.SD_WIDTH
    gates_per_row = 2 + len(group.grid[0]) * fingers

    # trunks in the channel left of the rows
    nets = [net for net in group.ports if net not in (group.ring, group.substrate)]
    diff_x0 = 2 * CHANNEL_MARGIN + len(nets) * TRUNK_PITCH
    diff_x1 = diff_x0 + gates_per_row * pitch + p.SD_WIDTH
    gate_x = tuple(diff_x0 + p.SD_WIDTH + k * pitch for k in range(gates_per_row))
    inner_x = (-(p.TAP_WIDTH // 2), diff_x1 + RING_GAP)

    # rows, bottom first
    rows, base = [], 0
    for index in range(len(group.grid)):
        row = _plan_row(group, index, base, gate_x, diff_x0, pitch)
        rows.append(row)
        base = max(track.y for track in row.tracks) + TRACK_WIDTH // 2 + ROW_TOP_GAP

    trunks = []
    for k, net in enumerate(nets):
        roles = dict.fromkeys(track.role for row in rows for track in row.tracks if track.net == net)
        trunks.append(Trunk(net, CHANNEL_MARGIN + TRUNK_WIDTH // 2 + k * TRUNK_PITCH, tuple(roles)))

    ring_box = (inner_x[0] - p.TAP_WIDTH, 0, inner_x[1] + p.TAP_WIDTH, base + p.TAP_WIDTH)
    substrate_box = None
    if group.device_type.polarity == "p":
        reach = p.WELL_MARGIN + SUBSTRATE_GAP + p.TAP_WIDTH
        substrate_box = (ring_box[0] - reach, ring_box[1] - reach, ring_box[2] + reach, ring_box[3] + reach)

    return Plan(group=group, gate_x=gate_x, diff_x=(diff_x0, diff_x1), inner_x=inner_x,
                rows=tuple(rows), top=base, trunks=tuple(trunks), ring_box=ring_box, substrate_box=substrate_box)


# DRAW

def _draw_row(cell, plan, row):
    group = plan.group
    length = group.length
    diff_x0, diff_x1 = plan.diff_x
    inner_x0, inner_x1 = plan.inner_x
    y0, y1 = row.diff
    track_y = {(track.role, track.net): track.y for track in row.tracks}

    # tap strip, joined to the ring's columns through the tap
    p.tap(cell, p.bulk_tap(group.device_type.polarity), inner_x0 - p.TAP_WIDTH, row.base,
          inner_x1 + p.TAP_WIDTH, row.base + p.TAP_WIDTH,
          span=(inner_x0 + r.DIFFTAP_3, inner_x1 - r.DIFFTAP_3))

    # diffusion, implant, threshold adjust
    p.rect(cell, r.DIFF, diff_x0, y0, diff_x1, y1)
    implant = r.NSDM if group.device_type.polarity == "n" else r.PSDM
    p.rect(cell, implant, diff_x0 - r.NSD_5A, y0 - r.NSD_5A, diff_x1 + r.NSD_5A, y1 + r.NSD_5A)
    p.rect(cell, r.LVTN, diff_x0 - r.LVTN_4B, y0 - r.LVTN_4B, diff_x1 + r.LVTN_4B, y1 + r.LVTN_4B)

    for x in plan.gate_x:
        p.rect(cell, r.POLY, x, y0 - r.POLY_8, x + length, row.bar_y)

    # sources on the ring go down to the strip, the rest up to their tracks
    half = p.METAL_COLUMN // 2
    for contact in row.contacts:
        low, high = p.sd_contact(cell, contact.x, y0, y1)
        if contact.role == "source" and contact.net == group.ring:
            p.rect(cell, r.MET1, contact.x - half, row.base, contact.x + half, high)
            continue
        y = track_y[(contact.role, contact.net)]
        p.rect(cell, r.MET1, contact.x - half, low, contact.x + half, y + r.VIA_1A // 2 + r.VIA_5A)
        p.via1(cell, contact.x, y)

    # poly bars: one a unit, one a dummy
    bar_top = row.bar_y + p.BAR_HEIGHT
    for column, index in enumerate(group.grid[row.index]):
        x_left, x_right = plan.unit_span(column)
        p.rect(cell, r.POLY, x_left, row.bar_y, x_right, bar_top)
        centre = (x_left + x_right) // 2
        box = p.poly_contact(cell, centre, row.bar_y)
        y = track_y[("gate", group.devices[index].gate)]
        p.rect(cell, r.MET1, box[0], box[1], box[2], y + r.VIA_1A // 2 + r.VIA_5A)
        p.via1(cell, centre, y)
    for side, x, outer in (("left", plan.gate_x[0], row.contacts[0]), ("right", plan.gate_x[-1], row.contacts[-1])):
        p.rect(cell, r.POLY, x, row.bar_y, x + length, bar_top)
        box = p.poly_contact(cell, x + length // 2, row.bar_y)
        # A dummy's gate joins its diffusion's net, so that LVS sees it shorted and drops it: the ring beside it,
        # or else the outer contact's column, carried up to the bar.
        if outer.net == group.ring and side == "left":
            p.rect(cell, r.MET1, inner_x0 - p.TAP_WIDTH // 2, box[1], box[2], box[3])
        elif outer.net == group.ring:
            p.rect(cell, r.MET1, box[0], box[1], inner_x1 + p.TAP_WIDTH // 2, box[3])
        else:
            y = track_y[(outer.role, outer.net)]
            p.rect(cell, r.MET1, outer.x - half, y, outer.x + half, box[3])
            p.rect(cell, r.MET1, min(outer.x - half, box[0]), box[1], max(outer.x + half, box[2]), box[3])

    # met2 tracks from the channel across the row, past a via on the last contact
    end = diff_x1 - p.SD_WIDTH // 2 + r.VIA_1A // 2 + r.MET2_5
    for track in row.tracks:
        p.rect(cell, r.MET2, CHANNEL_MARGIN // 2, track.y - TRACK_WIDTH // 2, end, track.y + TRACK_WIDTH // 2)


def _draw_rings(cell, plan, labels=True):
    group = plan.group
    doping = p.bulk_tap(group.device_type.polarity)
    inner_x0, inner_x1 = plan.inner_x
    p.tap(cell, doping, inner_x0 - p.TAP_WIDTH, plan.top, inner_x1 + p.TAP_WIDTH, plan.top + p.TAP_WIDTH,
          span=(inner_x0 + r.DIFFTAP_3, inner_x1 - r.DIFFTAP_3))
    p.tap(cell, doping, inner_x0 - p.TAP_WIDTH, p.TAP_WIDTH, inner_x0, plan.top)
    p.tap(cell, doping, inner_x1, p.TAP_WIDTH, inner_x1 + p.TAP_WIDTH, plan.top)
    box = plan.ring_box
    x_label = (box[0] + box[2]) // 2
    if labels:
        p.label(cell, r.MET1_LABEL, r.MET1_PIN, group.ring, x_label, p.TAP_WIDTH // 2,
                (x_label - p.TAP_WIDTH // 2, 0, x_label + p.TAP_WIDTH // 2, p.TAP_WIDTH))
    if plan.substrate_box is None:
        return

    # a pfet array's well, and the p-tap ring that ties the substrate around it
    p.well(cell, *box)
    outer = plan.substrate_box
    p.guard_ring(cell, "p", outer[0] + p.TAP_WIDTH, outer[1] + p.TAP_WIDTH,
                 outer[2] - p.TAP_WIDTH, outer[3] - p.TAP_WIDTH)
    if labels:
        y_label = outer[1] + p.TAP_WIDTH // 2
        p.label(cell, r.MET1_LABEL, r.MET1_PIN, group.substrate, x_label, y_label,
                (x_label - p.TAP_WIDTH // 2, outer[1], x_label + p.TAP_WIDTH // 2, outer[1] + p.TAP_WIDTH))


def outer_box(plan):
    return plan.substrate_box or plan.ring_box


def exit_y(plan, side):
    """Height of the trunks' via landings on the array's side toward a block's channel."""
    box = outer_box(plan)
    return box[3] - EXIT_INSET if side == "top" else box[1] + EXIT_INSET


def _draw_trunks(cell, plan, side=None, labels=True):
    """met3 trunks with a via2 on every track of their net, labelled as ports.

    With a side, every trunk runs on to its via landing near that edge of the array."""
    reach = r.VIA2_1A // 2 + r.MET3_4 + r.GRID
    for trunk in plan.trunks:
        ys = sorted({track.y for row in plan.rows for track in row.tracks if track.net == trunk.net})
        if not ys:
            continue
        y_low = ys[0] - reach
        y_high = max(ys[-1] + reach, y_low + r.MET3_6 // TRUNK_WIDTH + r.GRID)
        if side == "top":
            y_high = max(y_high, exit_y(plan, side) + reach)
        elif side == "bottom":
            y_low = min(y_low, exit_y(plan, side) - reach)
        box = (trunk.x - TRUNK_WIDTH // 2, y_low, trunk.x + TRUNK_WIDTH // 2, y_high)
        p.rect(cell, r.MET3, *box)
        for y in ys:
            p.via2(cell, trunk.x, y)
        if labels:
            p.label(cell, r.MET3_LABEL, r.MET3_PIN, trunk.net, trunk.x, y_high - TRUNK_WIDTH // 2,
                    (box[0], y_high - TRUNK_WIDTH, box[2], y_high))


def exits(plan, side):
    """Where a block's router meets the array: each trunk's end, and the middle of each ring's tap on side."""
    group = plan.group
    found = [Exit(trunk.net, trunk.x, exit_y(plan, side), "met3", side) for trunk in plan.trunks]
    ring_x = plan.inner_x[1] - RING_EXIT_INSET
    ring_y = plan.top + p.TAP_WIDTH // 2 if side == "top" else p.TAP_WIDTH // 2
    found.append(Exit(group.ring, ring_x, ring_y, "met1", side))
    if plan.substrate_box is not None:
        box = plan.substrate_box
        y = box[3] - p.TAP_WIDTH // 2 if side == "top" else box[1] + p.TAP_WIDTH // 2
        found.append(Exit(group.substrate, ring_x - SUBSTRATE_EXIT_STEP, y, "met1", side))
    return tuple(found)


def draw(plan, side=None, labels=True):
    cell = gdstk.Cell(plan.group.name)
    for row in plan.rows:
        _draw_row(cell, plan, row)
    _draw_rings(cell, plan, labels)
    _draw_trunks(cell, plan, side, labels)
    return cell


def build(group):
    """Plan and draw the array of a checked group; returns an Array and writes nothing."""
    layout_plan = plan(group)
    return Array(cell=draw(layout_plan), plan=layout_plan)


def part(group, side):
    """The array of a checked group as a part of a block: no labels, trunks run out to side."""
    layout_plan = plan(group)
    cell = draw(layout_plan, side, labels=False)
    return Part(cell=cell, box=outer_box(layout_plan), ports=group.ports, exits=exits(layout_plan, side))


def write(array, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(array.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
