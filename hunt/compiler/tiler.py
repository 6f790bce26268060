"""The tiler: a matched array of unit devices with dummies, straps, trunks and a guard ring."""

from dataclasses import dataclass

import gdstk

from hunt.compiler import primitives as p
from hunt.compiler import rules as r

# VERTICAL PLAN OF A ROW, nm
TAP_TO_DIFF = 550            # tap strip to the row's diffusion
DIFF_TO_TRACKS = 450         # diffusion to the first drain track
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


@dataclass(frozen=True)
class Unit:
    device: str
    row: int
    column: int
    x: float                  # centre of the unit's gates, um
    y: float


@dataclass
class Array:
    cell: object
    units: list
    dummies: list             # (row, side) of each dummy finger
    trunks: dict              # net -> x of its met3 trunk, nm
    ring_box: tuple           # outer box of the guard ring, nm

    def centroid(self, device):
        mine = [unit for unit in self.units if unit.device == device]
        return (sum(unit.x for unit in mine) / len(mine), sum(unit.y for unit in mine) / len(mine))

    def centre(self):
        xs = [unit.x for unit in self.units]
        ys = [unit.y for unit in self.units]
        return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)


def _row_nets(group, row):
    drains, gates = [], []
    for index in row:
        device = group.devices[index]
        if device.drain not in drains:
            drains.append(device.drain)
        if device.gate not in gates:
            gates.append(device.gate)
    return drains, gates


def build(group):
    """Draw the array of a checked group; returns an Array and writes nothing."""
    cell = gdstk.Cell(group.name)
    polarity = group.device_type.polarity
    length, width, fingers = group.length, group.finger_w, group.fingers
    pitch = length + p.SD_WIDTH
    columns = len(group.grid[0])
    gates_per_row = 2 + columns * fingers

    # NETS AND TRUNKS
    nets = [net for net in group.ports if net != group.ring]
    channel_x0 = 0
    trunks = {net: channel_x0 + CHANNEL_MARGIN + TRUNK_WIDTH // 2 + index * TRUNK_PITCH
              for index, net in enumerate(nets)}
    diff_x0 = channel_x0 + 2 * CHANNEL_MARGIN + len(nets) * TRUNK_PITCH
    diff_x1 = diff_x0 + gates_per_row * pitch + p.SD_WIDTH
    inner_x0 = channel_x0 - p.TAP_WIDTH // 2
    inner_x1 = diff_x1 + RING_GAP

    units, dummies, track_spots = [], [], {net: [] for net in nets}
    base = 0
    for row_index, row in enumerate(group.grid):
        drains, gates = _row_nets(group, row)

        # tap strip and rail, joined to the ring on both sides
        p.tap_strip(cell, polarity, inner_x0 - p.TAP_WIDTH, base, inner_x1 + p.TAP_WIDTH,
                    contact_x0=inner_x0 + r.DIFFTAP_3, contact_x1=inner_x1 - r.DIFFTAP_3)
        rail_top = base + p.TAP_WIDTH

        # diffusion, implant, threshold adjust
        y0 = rail_top + TAP_TO_DIFF
        y1 = y0 + width
        p.rect(cell, r.DIFF, diff_x0, y0, diff_x1, y1)
        implant = r.NSDM if polarity == "n" else r.PSDM
        p.rect(cell, implant, diff_x0 - r.NSD_5A, y0 - r.NSD_5A, diff_x1 + r.NSD_5A, y1 + r.NSD_5A)
        p.rect(cell, r.LVTN, diff_x0 - r.LVTN_4B, y0 - r.LVTN_4B, diff_x1 + r.LVTN_4B, y1 + r.LVTN_4B)

        drain_y = {net: y1 + DIFF_TO_TRACKS + TRACK_WIDTH // 2 + index * TRACK_PITCH
                   for index, net in enumerate(drains)}
        bar_y = y1 + DIFF_TO_TRACKS + len(drains) * TRACK_PITCH + TRACKS_TO_BAR
        gate_y = {net: bar_y + p.BAR_HEIGHT + BAR_TO_TRACKS + TRACK_WIDTH // 2 + index * TRACK_PITCH
                  for index, net in enumerate(gates)}

        # gates: dummy, units, dummy
        owners = [None] + [index for index in row for _ in range(fingers)] + [None]
        gate_x = [diff_x0 + p.SD_WIDTH + k * pitch for k in range(gates_per_row)]
        for k, x in enumerate(gate_x):
            p.rect(cell, r.POLY, x, y0 - r.POLY_8, x + length, bar_y)

        # sources and rails go down, drains go up
        for j in range(gates_per_row + 1):
            centre = diff_x0 + j * pitch + p.SD_WIDTH // 2
            low, high = p.sd_contact(cell, centre, y0, y1)
            is_drain = 0 < j < gates_per_row and ((j - 1) % fingers) % 2 == 1
            half = p.METAL_COLUMN // 2
            if is_drain:
                net = group.devices[owners[j]].drain
                top = drain_y[net] + r.VIA_1A // 2 + r.VIA_5A
                p.rect(cell, r.MET1, centre - half, low, centre + half, top)
                p.via1(cell, centre, drain_y[net])
                track_spots[net].append((drain_y[net], centre))
            else:
                p.rect(cell, r.MET1, centre - half, base, centre + half, high)

        # poly bars: one a unit, one a dummy
        bar_top = bar_y + p.BAR_HEIGHT
        for column, index in enumerate(row):
            first = 1 + column * fingers
            x_left, x_right = gate_x[first], gate_x[first + fingers - 1] + length
            p.rect(cell, r.POLY, x_left, bar_y, x_right, bar_top)
            centre = (x_left + x_right) // 2
            box = p.poly_contact(cell, centre, bar_y)
            net = group.devices[index].gate
            top = gate_y[net] + r.VIA_1A // 2 + r.VIA_5A
            p.rect(cell, r.MET1, box[0], box[1], box[2], top)
            p.via1(cell, centre, gate_y[net])
            track_spots[net].append((gate_y[net], centre))
            units.append(Unit(group.devices[index].name, row_index, column,
                              centre / 1000.0, (y0 + y1) / 2000.0))
        for side, k in (("left", 0), ("right", gates_per_row - 1)):
            x = gate_x[k]
            p.rect(cell, r.POLY, x, bar_y, x + length, bar_top)
            box = p.poly_contact(cell, x + length // 2, bar_y)
            # the dummy's gate joins the ring beside it
            if side == "left":
                p.rect(cell, r.MET1, inner_x0 - p.TAP_WIDTH // 2, box[1], box[2], box[3])
            else:
                p.rect(cell, r.MET1, box[0], box[1], inner_x1 + p.TAP_WIDTH // 2, box[3])
            dummies.append((row_index, side))

        # met2 tracks from the channel across the row
        for net, y in list(drain_y.items()) + list(gate_y.items()):
            p.rect(cell, r.MET2, channel_x0 + CHANNEL_MARGIN // 2, y - TRACK_WIDTH // 2,
                   diff_x1, y + TRACK_WIDTH // 2)
            track_spots[net].append((y, None))

        top_track = max(list(gate_y.values()) + list(drain_y.values()))
        base = top_track + TRACK_WIDTH // 2 + ROW_TOP_GAP

    # top tap strip closes the ring
    p.tap_strip(cell, polarity, inner_x0 - p.TAP_WIDTH, base, inner_x1 + p.TAP_WIDTH,
                contact_x0=inner_x0 + r.DIFFTAP_3, contact_x1=inner_x1 - r.DIFFTAP_3)
    p.tap_column(cell, polarity, inner_x0 - p.TAP_WIDTH, p.TAP_WIDTH, base)
    p.tap_column(cell, polarity, inner_x1, p.TAP_WIDTH, base)
    ring_box = (inner_x0 - p.TAP_WIDTH, 0, inner_x1 + p.TAP_WIDTH, base + p.TAP_WIDTH)
    if polarity == "p":
        grow = r.DIFFTAP_10
        p.rect(cell, r.NWELL, ring_box[0] - grow, ring_box[1] - grow, ring_box[2] + grow, ring_box[3] + grow)

    # met3 trunks with via2 on every track of their net, labelled as ports
    for net, x in trunks.items():
        ys = sorted({y for y, _ in track_spots[net]})
        if not ys:
            continue
        reach = r.VIA2_1A // 2 + r.MET3_4 + r.GRID
        y_low = ys[0] - reach
        y_high = max(ys[-1] + reach, y_low + r.MET3_6 // TRUNK_WIDTH + r.GRID)
        box = (x - TRUNK_WIDTH // 2, y_low, x + TRUNK_WIDTH // 2, y_high)
        p.rect(cell, r.MET3, *box)
        for y in ys:
            p.via2(cell, x, y)
        p.label(cell, r.MET3_LABEL, r.MET3_PIN, net, x, y_high - TRUNK_WIDTH // 2,
                (box[0], y_high - TRUNK_WIDTH, box[2], y_high))
    ring_label_x = (ring_box[0] + ring_box[2]) // 2
    p.label(cell, r.MET1_LABEL, r.MET1_PIN, group.ring, ring_label_x, p.TAP_WIDTH // 2,
            (ring_label_x - p.TAP_WIDTH // 2, 0, ring_label_x + p.TAP_WIDTH // 2, p.TAP_WIDTH))

    return Array(cell=cell, units=units, dummies=dummies, trunks=trunks, ring_box=ring_box)


def write(array, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(array.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
