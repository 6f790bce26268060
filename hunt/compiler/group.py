"""Group descriptions: the matched devices of one array and their placement pattern."""

import re
from dataclasses import dataclass

from hunt import reading
from hunt.kit import HuntError, check_size, device_type

NET_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
PATTERNS = ("common-centroid", "interdigitated")


@dataclass(frozen=True)
class Device:
    name: str
    key: str
    units: int
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Group:
    name: str
    kit: str
    device_type: object
    finger_w: int          # nm
    length: int            # nm
    fingers: int
    rows: int
    ring: str              # the bulk ring's net
    substrate: str         # a pfet array's p-tap ring outside its well; the ring net of an nfet array
    sources: tuple         # source net of each row, bottom row first
    devices: tuple
    grid: tuple            # rows of device indices, bottom row first
    ports: tuple

    @property
    def unit_w(self):
        return self.finger_w * self.fingers

    @property
    def source(self):
        """The source net that every row shares."""
        if len(set(self.sources)) != 1:
            raise HuntError(f"group {self.name} has rows on the sources {', '.join(dict.fromkeys(self.sources))}")
        return self.sources[0]

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


def load(path):
    """Read and check a group description; nothing is written."""
    data = reading.read(path, "group description")
    try:
        return parse(data)
    except HuntError as error:
        raise HuntError(f"{path}: {error}") from None


def _take(data, key, kind, where="group"):
    return reading.take(data, key, kind, where)


def parse(data):
    known = {"kit", "name", "device", "finger_w", "l", "fingers", "rows", "pattern", "ring", "substrate", "ports",
             "devices"}
    reading.check_header(data, known, "group")
    name = _take(data, "name", str)
    if not NET_NAME.match(name):
        raise HuntError(f"group name '{name}' is not a plain identifier")
    kind = device_type(_take(data, "device", str))

    length_um = _take(data, "l", float)
    width_um = _take(data, "finger_w", float)
    check_size(width_um, length_um)
    fingers = _take(data, "fingers", int)
    if fingers < 1:
        raise HuntError(f"fingers = {fingers}: a unit needs at least one finger")
    rows = _take(data, "rows", int)
    if rows < 1:
        raise HuntError(f"rows = {rows}: an array needs at least one row")
    ring = _take(data, "ring", str)
    if not NET_NAME.match(ring):
        raise HuntError(f"ring net '{ring}' is not a plain identifier")
    if kind.polarity == "p":
        substrate = _take(data, "substrate", str) if "substrate" in data else "VSS"
        if not NET_NAME.match(substrate) or substrate == ring:
            raise HuntError(f"substrate net '{substrate}' must be a plain identifier other than the ring net {ring}")
    elif "substrate" in data:
        raise HuntError(f"an nfet array's substrate is its ring net {ring}; 'substrate' is for pfet arrays")
    else:
        substrate = ring

    entries = _take(data, "devices", list)
    if not entries:
        raise HuntError("group has no devices")
    devices = []
    for number, entry in enumerate(entries):
        where = f"device {number + 1}"
        if not isinstance(entry, dict):
            raise HuntError(f"{where} is not a table")
        extra = sorted(set(entry) - {"name", "key", "units", "drain", "gate", "source"})
        if extra:
            raise HuntError(f"{where}: unknown key '{extra[0]}'")
        device = Device(
            name=_take(entry, "name", str, where),
            key=entry.get("key", chr(ord("A") + number)),
            units=_take(entry, "units", int, where),
            drain=_take(entry, "drain", str, where),
            gate=_take(entry, "gate", str, where),
            source=_take(entry, "source", str, where),
        )
        if device.units < 1:
            raise HuntError(f"device {device.name} has {device.units} units")
        if not isinstance(device.key, str) or len(device.key) != 1:
            raise HuntError(f"device {device.name}: key must be one character")
        for net in (device.drain, device.gate, device.source):
            if not NET_NAME.match(net):
                raise HuntError(f"device {device.name}: net '{net}' is not a plain identifier")
        if device.source == substrate != ring:
            raise HuntError(f"device {device.name} has its source on the substrate {substrate}, outside its well")
        devices.append(device)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise HuntError("two devices have the same name")
    keys = [device.key for device in devices]
    if len(set(keys)) != len(keys):
        raise HuntError("two devices have the same key")

    counts = [device.units for device in devices]
    pattern = data.get("pattern", "common-centroid")
    if isinstance(pattern, str):
        if pattern == "common-centroid" and len({device.source for device in devices}) > 1:
            grid = nested([device.source for device in devices], counts, rows)
        elif pattern == "common-centroid":
            grid = common_centroid(counts, rows)
        elif pattern == "interdigitated":
            grid = interdigitated(counts, rows)
        else:
            raise HuntError(f"unknown pattern '{pattern}': use {' or '.join(PATTERNS)}, or a list of rows")
    elif isinstance(pattern, list) and all(isinstance(row, str) for row in pattern):
        grid = explicit(pattern, keys, counts, rows)
    else:
        raise HuntError("pattern must be a name or a list of row strings")

    # neighbouring units share a source, and with an odd finger count a drain too
    for index, row in enumerate(grid):
        found = list(dict.fromkeys(devices[device].source for device in row))
        if len(found) > 1:
            raise HuntError(f"row {index + 1} holds units on the sources {', '.join(found)}: neighbouring units "
                            "share their source, so every device of a row needs the same source net")
        if fingers % 2 and len(set(row)) > 1:
            raise HuntError(f"row {index + 1} holds units of {len(set(row))} devices with {fingers} fingers each: "
                            "with an odd finger count neighbouring units share a drain, so a row holds one device")
    sources = tuple(devices[row[0]].source for row in grid)

    rails = list(dict.fromkeys([ring, substrate]))
    every_net = dict.fromkeys(net for device in devices for net in (device.gate, device.drain, device.source))
    nets = [net for net in every_net if net not in rails]
    ports = data.get("ports", rails + nets)
    if not isinstance(ports, list) or sorted(ports) != sorted(rails + nets):
        raise HuntError(f"ports must list exactly the nets {sorted(rails + nets)}")

    return Group(name=name, kit=data["kit"], device_type=kind, finger_w=reading.to_nm(width_um, "W"),
                 length=reading.to_nm(length_um, "L"), fingers=fingers, rows=rows, ring=ring, substrate=substrate,
                 sources=sources, devices=tuple(devices), grid=grid, ports=tuple(ports))


# PATTERNS

def spread(counts, length):
    """Spread device indices over length slots as evenly as their counts allow."""
    total = sum(counts)
    placed = [0] * len(counts)
    sequence = []
    for step in range(1, length + 1):
        lag = [count * step / total - placed[index] for index, count in enumerate(counts)]
        best = max(range(len(counts)), key=lambda index: (lag[index], -index))
        placed[best] += 1
        sequence.append(best)
    return sequence


def _columns(counts, rows):
    total = sum(counts)
    if total % rows:
        raise HuntError(f"{total} units do not fill {rows} rows evenly")
    return total // rows


def common_centroid(counts, rows):
    """Point-symmetric placement: each unit has a partner mirrored through the array's centre."""
    columns = _columns(counts, rows)
    total = sum(counts)
    odd = [index for index, count in enumerate(counts) if count % 2]
    if total % 2 == 0 and odd:
        raise HuntError("a common-centroid array with an even number of slots needs an even unit count "
                        "for every device")
    if total % 2 and len(odd) != 1:
        raise HuntError("a common-centroid array can centre at most one device with an odd unit count")
    slots = [None] * total
    half = spread([count // 2 for count in counts], total // 2) if total > 1 else []
    for position, index in enumerate(half):
        slots[position] = index
        slots[total - 1 - position] = index
    if total % 2:
        slots[total // 2] = odd[0]
    return tuple(tuple(slots[row * columns:(row + 1) * columns]) for row in range(rows))


def nested(sources, counts, rows):
    """Common centroid for devices on more than one source net. The devices of each source fill whole rows of
    their own, which nest around the array's middle, the fewest units innermost; each set is common-centroid
    in its rows, and every set but the innermost is split evenly above and below the sets inside it."""
    columns = _columns(counts, rows)
    order = list(dict.fromkeys(sources))
    members = {net: [index for index, source in enumerate(sources) if source == net] for net in order}
    order.sort(key=lambda net: sum(counts[index] for index in members[net]))
    below, above = [], []
    for depth, net in enumerate(order):
        total = sum(counts[index] for index in members[net])
        if total % columns:
            raise HuntError(f"the {total} units on the source {net} do not fill rows of {columns} units")
        height = total // columns
        if depth and height % 2:
            raise HuntError(f"the {total} units on the source {net} fill {height} rows, which do not split evenly "
                            f"above and below the rows nearer the middle")
        local = common_centroid([counts[index] for index in members[net]], height)
        local = [tuple(members[net][slot] for slot in row) for row in local]
        if depth == 0:
            below = local
        else:
            below = local[:height // 2] + below
            above = above + local[height // 2:]
    return tuple(below + above)


def interdigitated(counts, rows):
    columns = _columns(counts, rows)
    sequence = spread(counts, sum(counts))
    return tuple(tuple(sequence[row * columns:(row + 1) * columns]) for row in range(rows))


def explicit(pattern, keys, counts, rows):
    if len(pattern) != rows:
        raise HuntError(f"the pattern has {len(pattern)} rows, the group {rows}")
    widths = {len(row) for row in pattern}
    if len(widths) != 1:
        raise HuntError("the pattern's rows differ in length")
    grid = []
    for row in pattern:
        for key in row:
            if key not in keys:
                raise HuntError(f"the pattern names key '{key}', which no device has")
        grid.append(tuple(keys.index(key) for key in row))
    for index, key in enumerate(keys):
        found = sum(row.count(index) for row in grid)
        if found != counts[index]:
            raise HuntError(f"the pattern places {found} units of '{key}', the device has {counts[index]}: "
                            "unit counts do not add up")
    # rows are written top row first
    return tuple(reversed(grid))
