"""Blocks: arrays, resistors and single devices placed on a grid and joined by the channel router."""

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from hunt import reading
from hunt.kit import UNIT_FINGER_W_UM, HuntError, device_type
from hunt.compiler import group as groups
from hunt.compiler import primitives as p
from hunt.compiler import resistor as resistors
from hunt.compiler import rules as r
from hunt.compiler import tiler
from hunt.compiler.part import SIDES

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
BLOCK_KEYS = {"kit", "name", "ports", "tracks", "rings", "part", "net"}
PART_KEYS = {"name", "at", "exits", "group", "resistor", "device", "devices", "rows", "columns", "pattern",
             "segments", "head_rows", "dummies"}
KINDS = ("group", "resistor", "device", "devices")
SIZED_KEYS = {"devices": {"rows", "columns", "pattern"}, "resistor": {"segments", "head_rows", "dummies"}}
DEVICE_KEYS = {"device", "w", "l", "fingers", "units", "drain", "gate", "source", "ring", "substrate"}
RESISTOR_KEYS = {"w", "l", "segments", "head_rows", "dummies"}

# PLAN, nm
TRACK_WIDTH = 400            # met3 tracks of the channels
TRACK_PITCH = 800
STUB_WIDTH = 300             # met2 stubs and gutter columns
STUB_REACH = r.VIA2_1A // 2 + r.VIA2_4A   # a stub's end past the centre of its via
CHANNEL_MARGIN = 800         # a part's edge to the centre of the nearest track
COLUMN_GAP = 1500            # between parts side by side
GUTTER_PITCH = 800
GUTTER_MARGIN = 800
RING_GAP = 1000              # the routed area to the n-well of the block's n-tap ring
WELL_TO_TAP = 400            # that n-well to the p-tap ring outside it, over difftap.11
TRACK_LEAST = r.on_grid(-(-r.MET3_6 // TRACK_WIDTH))

# a stub's via at either end, so two stubs of other nets closer than this must not meet in height
STUB_CLEAR = STUB_WIDTH + r.MET2_2


@dataclass(frozen=True)
class PartSpec:
    name: str
    column: int
    row: int
    side: str
    kind: str
    value: object            # a checked group, or a checked resistor


@dataclass(frozen=True)
class Net:
    name: str
    pins: tuple              # (part, port)
    track: object            # an int, or None for the router's choice


@dataclass(frozen=True)
class Block:
    name: str
    kit: str
    path: object
    ports: tuple
    tracks: int              # met3 tracks in each channel
    ring_p: str              # the p-tap ring's net, which is the substrate
    ring_n: str              # the n-tap ring's net
    parts: tuple
    nets: tuple

    def part(self, name):
        return next(spec for spec in self.parts if spec.name == name)


# READING AND CHECKS

def load(path, size=None):
    """Read and check a block description; nothing is drawn or written. Parts that name devices take their
    sizes, unit counts and nets from the size file."""
    path = Path(path)
    data = reading.read(path, "block description")
    sized = None
    if size is not None:
        from hunt.sizer import cdu
        devices, topology, design, _ = cdu.read_size(size)
        sized = Sized(Path(size), devices, topology, design)
    try:
        return parse(data, path, sized)
    except HuntError as error:
        raise HuntError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Sized:
    path: object
    devices: dict            # name: the sizer's device
    topology: object
    design: object


def _name(value, what):
    if not isinstance(value, str) or not NAME.match(value):
        raise HuntError(f"{what} '{value}' is not a plain identifier")
    return value


def parse(data, path, sized=None):
    reading.check_header(data, BLOCK_KEYS, "block")
    name = _name(reading.take(data, "name", str, "block"), "block name")

    tracks = reading.take(data, "tracks", int, "block")
    if tracks < 1:
        raise HuntError(f"tracks = {tracks}: a channel needs at least one track")
    rings = reading.take(data, "rings", dict, "block")
    if sorted(rings) != ["n", "p"]:
        raise HuntError("rings must name the net of the p-tap ring and of the n-tap ring: rings = { p = ..., n = ... }")
    ring_p = _name(rings["p"], "p-tap ring net")
    ring_n = _name(rings["n"], "n-tap ring net")
    if ring_p == ring_n:
        raise HuntError(f"both rings are on {ring_p}: the n-tap ring would short its well to the substrate")

    entries = reading.take(data, "part", list, "block")
    if not entries:
        raise HuntError("block has no parts")
    parts = [_parse_part(entry, number, name, ring_p, path.parent, sized) for number, entry in enumerate(entries)]
    names = [spec.name for spec in parts]
    twice = sorted({item for item in names if names.count(item) > 1})
    if twice:
        raise HuntError(f"two parts are named '{twice[0]}'")
    cells = {}
    for spec in parts:
        cell = spec.value.name
        other = cells.setdefault(cell, spec.name)
        if other != spec.name or cell == name:
            raise HuntError(f"part {spec.name} draws the cell {cell}, which "
                            f"{'part ' + other if other != spec.name else 'the block'} has too: give it a group of its own")
    slots = {}
    for spec in parts:
        other = slots.setdefault((spec.column, spec.row), spec.name)
        if other != spec.name:
            raise HuntError(f"parts {other} and {spec.name} are both at [{spec.column}, {spec.row}]")

    nets = _parse_nets(reading.take(data, "net", list, "block"), parts, tracks)
    ports = reading.take(data, "ports", list, "block")
    known = {net.name for net in nets} | {ring_p, ring_n}
    for port in ports:
        if port not in known:
            raise HuntError(f"port '{port}' is neither a net nor a ring")
    for ring in (ring_p, ring_n):
        if ring not in ports:
            raise HuntError(f"the ring net {ring} is not among the ports")
    if len(set(ports)) != len(ports):
        raise HuntError("a port is listed twice")
    for net in nets:
        if len(net.pins) == 1 and net.name not in ports and net.name not in (ring_p, ring_n):
            part, port = net.pins[0]
            raise HuntError(f"net {net.name} has only the pin {part}.{port} and is no port: it joins nothing")

    return Block(name=name, kit=data["kit"], path=path, ports=tuple(ports), tracks=tracks, ring_p=ring_p,
                 ring_n=ring_n, parts=tuple(parts), nets=tuple(nets))


def _parse_part(entry, number, block_name, ring_p, folder, sized):
    where = f"part {number + 1}"
    if not isinstance(entry, dict):
        raise HuntError(f"{where} is not a table")
    name = _name(reading.take(entry, "name", str, where), f"{where}: name")
    where = f"part {name}"
    extra = sorted(set(entry) - PART_KEYS)
    if extra:
        raise HuntError(f"{where}: unknown key '{extra[0]}'")

    at = reading.take(entry, "at", list, where)
    if len(at) != 2 or not all(isinstance(value, int) and not isinstance(value, bool) for value in at):
        raise HuntError(f"{where}: 'at' must be [column, row], two whole numbers")
    if min(at) < 0:
        raise HuntError(f"{where}: position [{at[0]}, {at[1]}] is negative; columns and rows count from 0")
    side = entry.get("exits", "top")
    if side not in SIDES:
        raise HuntError(f"{where}: exits = '{side}': use {' or '.join(SIDES)}")

    kinds = [kind for kind in KINDS if kind in entry]
    if len(kinds) != 1:
        raise HuntError(f"{where} needs exactly one of {', '.join(KINDS)}")
    kind = kinds[0]
    misplaced = sorted(set(entry) & (SIZED_KEYS["devices"] | SIZED_KEYS["resistor"])) if kind != "devices" else []
    try:
        if kind == "devices":
            kind, value = _parse_sized(entry, f"{block_name}_{name}", ring_p, sized)
        elif misplaced:
            raise HuntError(f"'{misplaced[0]}' is for a part that names its devices in the size file")
        elif kind == "group":
            value = groups.load(folder / reading.take(entry, "group", str, where))
        elif kind == "resistor":
            value = _parse_resistor(entry["resistor"], f"{block_name}_{name}", ring_p)
        else:
            value = _parse_device(entry["device"], f"{block_name}_{name}")
    except HuntError as error:
        raise HuntError(f"{where}: {error}") from None
    return PartSpec(name=name, column=at[0], row=at[1], side=side, kind=kind, value=value)


def _parse_sized(entry, cell_name, ring_p, sized):
    """A part whose devices are the topology's, sized by the size file: an array of transistors, or a resistor."""
    names = entry["devices"]
    if not isinstance(names, list) or not names or not all(isinstance(item, str) for item in names):
        raise HuntError("'devices' must list the names of the topology's devices")
    if sized is None:
        raise HuntError(f"devices {', '.join(names)} take their sizes from a size file, and none was given: "
                        "lay the block out with 'hunt layout BLOCK' after 'hunt size BLOCK'")
    elements = [sized.topology.element(item) for item in names]
    if len(set(names)) != len(names):
        raise HuntError("a device is named twice")
    # the p-tap rings of resistors and nfet arrays are on their body net, in the block's one substrate
    for element in elements:
        body = element.nodes[-1]
        if (element.is_resistor or element.is_transistor and device_type(element.model).polarity == "n") \
                and body != ring_p:
            raise HuntError(f"{element.name}'s body is on {body} in the topology, but the block's p-tap ring, "
                            f"the substrate, is on {ring_p}")

    if any(element.is_resistor for element in elements):
        extra = sorted(set(entry) & SIZED_KEYS["devices"])
        if len(elements) != 1 or extra:
            raise HuntError("a resistor is a part of its own, with segments and no rows, columns or pattern")
        resistor = sized.design.resistors.get(names[0].lower())
        if resistor is None:
            raise HuntError(f"{sized.design.path} gives no size for the resistor {names[0]}")
        return "resistor", resistors.check(cell_name, float(resistor["w"]), float(resistor["l"]),
                                           reading.take(entry, "segments", int, "resistor"), ring=ring_p,
                                           **_resistor_options(entry))
    for key in sorted(SIZED_KEYS["resistor"]):
        if key in entry:
            raise HuntError(f"'{key}' is for a resistor")
    if any(not element.is_transistor for element in elements):
        raise HuntError("an array holds transistors only")

    devices = [sized.devices[item] for item in names]
    first = devices[0]
    for device in devices[1:]:
        for what, mine, theirs in (("model", device.element.model, first.element.model), ("L", device.l, first.l),
                                   ("finger count", device.fingers, first.fingers),
                                   ("bulk", device.element.nodes[3], first.element.nodes[3])):
            if mine != theirs:
                raise HuntError(f"{first.name} and {device.name} differ in {what} ({theirs}, {mine}): "
                                "the devices of one array need the same model, L, finger count and bulk")
    total = sum(device.units for device in devices)
    if "rows" in entry and "columns" in entry:
        raise HuntError("give rows or columns, not both")
    if "columns" in entry:
        columns = reading.take(entry, "columns", int, "part")
        if columns < 1 or total % columns:
            raise HuntError(f"{total} units do not fill rows of {columns} units")
        rows = total // columns
    else:
        rows = entry.get("rows", 1)
    kind = device_type(first.element.model)
    description = {
        "kit": "sky130A", "name": cell_name, "device": first.element.model.removeprefix("sky130_fd_pr__"),
        "finger_w": UNIT_FINGER_W_UM, "l": float(first.l), "fingers": first.fingers, "rows": rows,
        "ring": first.element.nodes[3], "pattern": entry.get("pattern", "common-centroid"),
        "devices": [{"name": device.name, "units": device.units, "drain": device.element.nodes[0],
                     "gate": device.element.nodes[1], "source": device.element.nodes[2]} for device in devices],
    }
    if kind.polarity == "p":
        description["substrate"] = ring_p
    return "group", groups.parse(description)


def _parse_resistor(data, cell_name, ring):
    if not isinstance(data, dict):
        raise HuntError("'resistor' must be a table with w, l and segments")
    extra = sorted(set(data) - RESISTOR_KEYS)
    if extra:
        raise HuntError(f"unknown key '{extra[0]}' for a resistor")
    return resistors.check(cell_name, reading.take(data, "w", float, "resistor"),
                           reading.take(data, "l", float, "resistor"),
                           reading.take(data, "segments", int, "resistor"), ring=ring, **_resistor_options(data))


def _resistor_options(data):
    """A resistor's optional head_rows and dummies, checked by the primitive."""
    return {key: data[key] for key in ("head_rows", "dummies") if key in data}


def _parse_device(data, cell_name):
    """A single device is drawn as a one-row array of its units, with a dummy at each end."""
    if not isinstance(data, dict):
        raise HuntError("'device' must be a table")
    extra = sorted(set(data) - DEVICE_KEYS)
    if extra:
        raise HuntError(f"unknown key '{extra[0]}' for a device")
    description = {
        "kit": "sky130A", "name": cell_name, "device": data.get("device"), "finger_w": data.get("w"),
        "l": data.get("l"), "fingers": data.get("fingers", 2), "rows": 1, "ring": data.get("ring"),
        "devices": [{"name": "M", "units": data.get("units", 1), "drain": data.get("drain"),
                     "gate": data.get("gate"), "source": data.get("source")}],
    }
    if "substrate" in data:
        description["substrate"] = data["substrate"]
    missing = sorted(key for key in ("device", "w", "l", "ring", "drain", "gate", "source") if key not in data)
    if missing:
        raise HuntError(f"a device has no '{missing[0]}'")
    return groups.parse(description)


def _parse_nets(entries, parts, tracks):
    by_name = {spec.name: spec for spec in parts}
    nets, owner = [], {}
    for number, entry in enumerate(entries):
        where = f"net {number + 1}"
        if not isinstance(entry, dict):
            raise HuntError(f"{where} is not a table")
        extra = sorted(set(entry) - {"name", "pins", "track"})
        if extra:
            raise HuntError(f"{where}: unknown key '{extra[0]}'")
        name = _name(reading.take(entry, "name", str, where), f"{where}: name")
        where = f"net {name}"
        listed = reading.take(entry, "pins", list, where)
        if not listed:
            raise HuntError(f"{where} has no pins")
        pins = []
        for pin in listed:
            if not isinstance(pin, str) or pin.count(".") != 1:
                raise HuntError(f"{where}: pin {pin!r} is not PART.PORT")
            part, port = pin.split(".")
            if part not in by_name:
                raise HuntError(f"{where}: pin {pin} names the part '{part}', which the block does not have")
            if port not in ports_of(by_name[part]):
                raise HuntError(f"{where}: pin {pin}: part {part} has no port '{port}' "
                                f"(it has {', '.join(ports_of(by_name[part]))})")
            if (part, port) in owner:
                raise HuntError(f"pin {pin} is on both nets {owner[(part, port)]} and {name}")
            owner[(part, port)] = name
            pins.append((part, port))
        track = entry.get("track")
        if track is not None and (not isinstance(track, int) or isinstance(track, bool) or not 0 <= track < tracks):
            raise HuntError(f"{where}: track {track!r} is not one of the channel's tracks 0 to {tracks - 1}")
        nets.append(Net(name, tuple(pins), track))
    names = [net.name for net in nets]
    twice = sorted({item for item in names if names.count(item) > 1})
    if twice:
        raise HuntError(f"two nets are named '{twice[0]}'")
    for spec in parts:
        for port in ports_of(spec):
            if (spec.name, port) not in owner:
                raise HuntError(f"port {port} of part {spec.name} is on no net")
    return nets


def ports_of(spec):
    if spec.kind == "resistor":
        return ("A", "B", spec.value.ring)
    return tuple(spec.value.ports)


# PARTS

def build_part(spec):
    if spec.kind == "resistor":
        return resistors.build(spec.value, side=spec.side, labels=False)
    return tiler.part(spec.value, spec.side)


# ROUTING

@dataclass(frozen=True)
class Stub:
    net: str
    channel: int
    x: int
    y: int                   # the part's exit
    layer: str               # the exit's layer
    side: str                # the part's side, so "top" runs up into the channel


@dataclass(frozen=True)
class Track:
    net: str
    channel: int
    index: int
    y: int
    x0: int
    x1: int


@dataclass(frozen=True)
class Plan:
    """Everything the block needs, placed and routed, before anything is drawn."""
    block: Block
    parts: dict              # name: (Part, origin x, origin y)
    stubs: tuple
    tracks: tuple
    gutter: dict             # net: x of its met2 column
    ring_inner: tuple        # inner box of the n-tap ring
    ring_x: dict             # ring net: x of its left column's centre


def _channel_of(spec):
    return spec.row + 1 if spec.side == "top" else spec.row


def plan(block):
    """Place the parts and route every net; refuses what it cannot complete, before anything is drawn."""
    try:
        return _plan(block)
    except HuntError as error:
        raise HuntError(f"{block.path}: {error}") from None


def _plan(block):
    built = {spec.name: build_part(spec) for spec in block.parts}
    rows = 1 + max(spec.row for spec in block.parts)
    net_of = {pin: net.name for net in block.nets for pin in net.pins}
    rings = {block.ring_p, block.ring_n}

    # nets of each channel, channel i below row i, and their tracks
    reached = {}
    for spec in block.parts:
        for item in built[spec.name].exits:
            reached.setdefault(_channel_of(spec), set()).add(net_of[(spec.name, item.port)])
    for row in range(1, rows):
        reached.setdefault(row, set())
    order = {channel: _assign(block, channel, [net.name for net in block.nets if net.name in nets])
             for channel, nets in reached.items()}
    crossing = [net.name for net in block.nets
                if net.name not in rings and sum(net.name in nets for nets in reached.values()) > 1]
    gutter_width = 2 * GUTTER_MARGIN + max(0, len(crossing) - 1) * GUTTER_PITCH

    # heights from the bottom; a channel is as tall as the tracks it uses
    heights = [max((built[spec.name].height for spec in block.parts if spec.row == row), default=0)
               for row in range(rows)]
    channel_y, row_y, y = {}, [], 0
    for row in range(rows + 1):
        if row in order:
            channel_y[row] = y
            y += 2 * CHANNEL_MARGIN + max(order[row].values(), default=0) * TRACK_PITCH
        if row < rows:
            row_y.append(y)
            y += heights[row]

    # each row packed from the left, bottom row first; a part that exits down moves right until none of its
    # stubs comes down beside a stub of another net rising from the row below
    placed, stubs, right = {}, [], gutter_width
    for row in range(rows):
        cursor = gutter_width
        for spec in sorted((spec for spec in block.parts if spec.row == row), key=lambda spec: spec.column):
            part = built[spec.name]
            exits = [(item.x - part.box[0], net_of[(spec.name, item.port)]) for item in part.exits]
            shift = 0
            if spec.side == "bottom":
                rising = [(stub.x, stub.net) for stub in stubs if stub.channel == row and stub.side == "top"]
                shift = _shift(rising, [(cursor + x, net) for x, net in exits])
            origin_x = cursor + shift - part.box[0]
            if spec.side == "top":
                origin_y = row_y[row] + heights[row] - part.box[3]
            else:
                origin_y = row_y[row] - part.box[1]
            placed[spec.name] = (part, origin_x, origin_y)
            for item in part.exits:
                stubs.append(Stub(net_of[(spec.name, item.port)], _channel_of(spec), origin_x + item.x,
                                  origin_y + item.y, item.layer, spec.side))
            cursor = origin_x + part.box[2] + COLUMN_GAP
        right = max(right, cursor - COLUMN_GAP)
    routed_box = (0, 0, right, y)

    # the rings, and a gutter column for each net that crosses channels
    ring_inner = (-RING_GAP - p.WELL_MARGIN, -RING_GAP - p.WELL_MARGIN,
                  routed_box[2] + RING_GAP + p.WELL_MARGIN, routed_box[3] + RING_GAP + p.WELL_MARGIN)
    reach = p.TAP_WIDTH + p.WELL_MARGIN + WELL_TO_TAP
    ring_x = {block.ring_n: ring_inner[0] - p.TAP_WIDTH // 2,
              block.ring_p: ring_inner[0] - reach - p.TAP_WIDTH // 2}
    gutter = {net: GUTTER_MARGIN + index * GUTTER_PITCH for index, net in enumerate(crossing)}

    tracks = []
    for channel, y0 in sorted(channel_y.items()):
        for net, index in order[channel].items():
            xs = [stub.x for stub in stubs if stub.channel == channel and stub.net == net]
            x0, x1 = min(xs), max(xs)
            if net in gutter:
                x0 = min(x0, gutter[net])
            if net in ring_x:
                x0 = min(x0, ring_x[net])
            x0, x1 = x0 - TRACK_WIDTH // 2, x1 + TRACK_WIDTH // 2
            if x1 - x0 < TRACK_LEAST:
                x1 = x0 + TRACK_LEAST
            tracks.append(Track(net, channel, index, y0 + CHANNEL_MARGIN + index * TRACK_PITCH, x0, x1))
    _check_shorts(block, tracks)
    return Plan(block=block, parts=placed, stubs=tuple(stubs), tracks=tuple(tracks), gutter=gutter,
                ring_inner=ring_inner, ring_x=ring_x)


def _channel_name(block, channel):
    rows = 1 + max(spec.row for spec in block.parts)
    if channel == 0:
        return "the channel below row 0"
    if channel == rows:
        return f"the channel above row {rows - 1}"
    return f"the channel between rows {channel - 1} and {channel}"


def _assign(block, channel, nets):
    """Tracks of a channel: a net keeps the track it is given, and the rest take the lowest free ones in the
    order of the block's nets. Returns {net: track index}."""
    result = {net.name: net.track for net in block.nets if net.name in nets and net.track is not None}
    taken = set(result.values())
    for net in nets:
        if net in result:
            continue
        free = [index for index in range(block.tracks) if index not in taken]
        if not free:
            raise HuntError(f"net {net} finds no free track in {_channel_name(block, channel)}, which has "
                            f"{block.tracks}: give the block more tracks or fewer nets there")
        taken.add(free[0])
        result[net] = free[0]
    return result


def _shift(rising, falling):
    """How far right stubs that come down into a channel must move so that none is beside a stub of another net
    that rises into it. Both are lists of (x, net)."""
    shift = 0
    while True:
        clash = [x_low - (x_high + shift) for x_low, net_low in rising for x_high, net_high in falling
                 if net_low != net_high and abs(x_low - x_high - shift) < STUB_CLEAR]
        if not clash:
            return shift
        shift += max(r.GRID, r.on_grid(STUB_CLEAR + max(clash)))


def _check_shorts(block, tracks):
    """Two nets on one track of a channel must stay a met3 space apart."""
    for first in tracks:
        for second in tracks:
            if first.net < second.net and first.channel == second.channel and first.index == second.index:
                if first.x0 < second.x1 + r.MET3_2 and second.x0 < first.x1 + r.MET3_2:
                    raise HuntError(f"nets {first.net} and {second.net} are both given track {first.index} in "
                                    f"{_channel_name(block, first.channel)} and would short there")


# DRAWING

def _stub(cell, stub, track_y, partner=None):
    """A stub from its part's exit to its track. A partner is a stub of the same net that meets the track from
    the other side too close beside it: the two are bridged at the track and share one via there."""
    half = STUB_WIDTH // 2
    if stub.layer == "met1":
        p.via1(cell, stub.x, stub.y)
    else:
        p.via2(cell, stub.x, stub.y)
    low, high = sorted((stub.y, track_y))
    p.rect(cell, r.MET2, stub.x - half, low - STUB_REACH, stub.x + half, high + STUB_REACH)
    if partner is None:
        p.via2(cell, stub.x, track_y)
    elif stub.side == "top":
        left, right = sorted((stub.x, partner.x))
        p.rect(cell, r.MET2, left - half, track_y - STUB_REACH, right + half, track_y + STUB_REACH)
        p.via2(cell, stub.x, track_y)


def _rings(cell, plan):
    block = plan.block
    inner = plan.ring_inner
    outer = p.guard_ring(cell, "n", *inner)
    grow = p.WELL_MARGIN
    well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    hole = (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
    p.rect(cell, r.NWELL, well[0], well[1], well[2], hole[1])
    p.rect(cell, r.NWELL, well[0], hole[3], well[2], well[3])
    p.rect(cell, r.NWELL, well[0], hole[1], hole[0], hole[3])
    p.rect(cell, r.NWELL, hole[2], hole[1], well[2], hole[3])
    gap = WELL_TO_TAP
    substrate = p.guard_ring(cell, "p", well[0] - gap, well[1] - gap, well[2] + gap, well[3] + gap)

    # port labels on the bottom of each ring
    x = (inner[0] + inner[2]) // 2
    for net, box in ((block.ring_n, outer), (block.ring_p, substrate)):
        p.label(cell, r.MET1_LABEL, r.MET1_PIN, net, x, box[1] + p.TAP_WIDTH // 2,
                (x - p.TAP_WIDTH // 2, box[1], x + p.TAP_WIDTH // 2, box[1] + p.TAP_WIDTH))


def draw(plan):
    block = plan.block
    cell = gdstk.Cell(block.name)
    library_cells = []
    for name, (part, x, y) in plan.parts.items():
        cell.add(gdstk.Reference(part.cell, (x * p.UM, y * p.UM)))
        library_cells.append(part.cell)

    track_y = {(track.net, track.channel): track.y for track in plan.tracks}
    for stub in plan.stubs:
        partner = next((other for other in plan.stubs if other.net == stub.net and other.channel == stub.channel
                        and other.side != stub.side and abs(other.x - stub.x) < STUB_CLEAR), None)
        _stub(cell, stub, track_y[(stub.net, stub.channel)], partner)
    for track in plan.tracks:
        half = TRACK_WIDTH // 2
        p.rect(cell, r.MET3, track.x0, track.y - half, track.x1, track.y + half)

    # gutter columns join a net's tracks in every channel it reaches
    half = STUB_WIDTH // 2
    for net, x in plan.gutter.items():
        ys = sorted(track.y for track in plan.tracks if track.net == net)
        for y in ys:
            p.via2(cell, x, y)
        p.rect(cell, r.MET2, x - half, ys[0] - STUB_REACH, x + half, ys[-1] + STUB_REACH)

    # ring nets drop to their ring's left column
    for track in plan.tracks:
        if track.net in plan.ring_x:
            x = plan.ring_x[track.net]
            p.via2(cell, x, track.y)
            p.rect(cell, r.MET2, x - half, track.y - STUB_REACH, x + half, track.y + STUB_REACH)
            p.via1(cell, x, track.y)
    _rings(cell, plan)

    # the other ports on their lowest track
    for port in block.ports:
        if port in plan.ring_x:
            continue
        track = min((item for item in plan.tracks if item.net == port), key=lambda item: item.y)
        box = (track.x0, track.y - TRACK_WIDTH // 2, track.x0 + TRACK_WIDTH, track.y + TRACK_WIDTH // 2)
        p.label(cell, r.MET3_LABEL, r.MET3_PIN, port, track.x0 + TRACK_WIDTH // 2, track.y, box)
    return cell, library_cells


def build(block):
    """Plan, route and draw a checked block; returns its top cell and every cell under it, and writes nothing."""
    return draw(plan(block))


def write(built, path):
    cell, below = built
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *below)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
