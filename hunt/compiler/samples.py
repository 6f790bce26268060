"""Test-cell library: HUNT's primitives at their limit sizes, one cell each."""

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from hunt import reading
from hunt.kit import HuntError, check_size, device_type
from hunt.compiler import block as blocks
from hunt.compiler import group as groups
from hunt.compiler import primitives as p
from hunt.compiler import resistor as resistors
from hunt.compiler import rules as r
from hunt.compiler import tiler

CELL_NAME = re.compile(r"^sample_[A-Za-z0-9_]*$")
KINDS = {
    "finger": {"device", "w", "l"},
    "tap": {"doping", "length"},
    "ring": {"doping", "inner"},
    "vias": set(),
    "resistor": {"w", "l", "segments", "head_rows", "dummies"},
}
LIBRARY_KEYS = {"kit", "groups", "blocks", "cell"}
VIA_TOPS = {"met1": (r.MET1_LABEL, r.MET1_PIN), "met2": (r.MET2_LABEL, r.MET2_PIN),
            "met3": (r.MET3_LABEL, r.MET3_PIN)}

# PLAN, nm
BODY_GAP = 2 * p.WELL_MARGIN              # body tap to the finger's diffusion, implants apart
TAP_LEAST = r.LICON_1 + 2 * r.LICON_7     # shortest tap bar
WELL_TO_TAP = 400                         # n-well edge to the substrate tap outside it, over difftap.11
RING_HOLE = 2 * r.PSD_5A + r.PSD_2        # smallest side of an empty ring's hole
VIA_PITCH = 2000                          # between the via stacks


@dataclass(frozen=True)
class Sample:
    name: str
    kind: str
    device: object = None
    width: int = 0           # nm
    length: int = 0          # nm
    doping: str = ""
    inner: tuple = ()        # nm
    resistor: object = None  # a checked resistor


# READING AND CHECKS

def load(library_path):
    """Read and check a library description; returns its cells and group files, and writes nothing."""
    path = Path(library_path)
    data = reading.read(path, "library description")
    try:
        return parse(data, path.parent)
    except HuntError as error:
        raise HuntError(f"{path}: {error}") from None


def _at_least(value_um, what, least, reason):
    size = reading.to_nm(value_um, what)
    if size < least:
        raise HuntError(f"{what} of {value_um} um is below the {least / 1000:g} um {reason}")
    return size


def parse(data, folder):
    reading.check_header(data, LIBRARY_KEYS, "library")

    entries = reading.take(data, "cell", list, "library")
    samples = [parse_cell(entry, number) for number, entry in enumerate(entries)]
    names = [sample.name for sample in samples]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise HuntError(f"two cells are named '{twice[0]}'")

    files = {}
    for key, what in (("groups", "group"), ("blocks", "block")):
        listed = data.get(key, [])
        if not isinstance(listed, list) or not all(isinstance(item, str) for item in listed):
            raise HuntError(f"'{key}' must be a list of {what} description files")
        files[key] = [folder / item for item in listed]
    return samples, files["groups"], files["blocks"]


def parse_cell(entry, number):
    where = f"cell {number + 1}"
    if not isinstance(entry, dict):
        raise HuntError(f"{where} is not a table")
    name = reading.take(entry, "name", str, where)
    if not CELL_NAME.match(name):
        raise HuntError(f"{where}: cell name '{name}' is not a plain identifier starting with 'sample_'")
    where = f"cell {name}"
    try:
        return _parse_kind(entry, name, where)
    except HuntError as error:
        raise HuntError(f"{where}: {error}") from None


def _parse_kind(entry, name, where):
    kind = reading.take(entry, "kind", str, where)
    if kind not in KINDS:
        raise HuntError(f"unknown kind '{kind}': use {', '.join(KINDS)}")
    extra = sorted(set(entry) - KINDS[kind] - {"name", "kind"})
    if extra:
        raise HuntError(f"unknown key '{extra[0]}' for a {kind}")

    if kind == "finger":
        device = device_type(reading.take(entry, "device", str, where))
        width_um = reading.take(entry, "w", float, where)
        length_um = reading.take(entry, "l", float, where)
        check_size(width_um, length_um)
        return Sample(name, kind, device=device, width=reading.to_nm(width_um, "W"),
                      length=reading.to_nm(length_um, "L"))

    if kind in ("tap", "ring"):
        doping = reading.take(entry, "doping", str, where)
        if doping not in ("p", "n"):
            raise HuntError(f"doping must be \"p\" or \"n\", not '{doping}'")
        if kind == "tap":
            length = _at_least(reading.take(entry, "length", float, where), "length", TAP_LEAST,
                               "that a contact and its tap enclosure need (licon.7)")
            return Sample(name, kind, doping=doping, length=length)
        inner = reading.take(entry, "inner", list, where)
        if len(inner) != 2 or not all(isinstance(side, (int, float)) and not isinstance(side, bool)
                                      for side in inner):
            raise HuntError("'inner' must be [width, height] in um")
        sides = tuple(_at_least(float(side), "inner side", RING_HOLE, "that keeps the ring's implant "
                                "apart across the hole (nsd.2, psd.2)") for side in inner)
        return Sample(name, kind, doping=doping, inner=sides)

    if kind == "resistor":
        width_um = reading.take(entry, "w", float, where)
        length_um = reading.take(entry, "l", float, where)
        segments = reading.take(entry, "segments", int, where)
        options = {key: entry[key] for key in ("head_rows", "dummies") if key in entry}
        checked = resistors.check(name, width_um, length_um, segments, **options)
        return Sample(name, kind, resistor=checked)

    return Sample(name, kind)


# DRAWING

def _boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1)))
    return boxes


def _pin(cell, text, box, layers=(r.MET1_LABEL, r.MET1_PIN)):
    x = (box[0] + box[2]) // 2
    y = (box[1] + box[3]) // 2
    p.label(cell, layers[0], layers[1], text, x - x % r.GRID, y - y % r.GRID, box)


def _tap_bar(cell, doping, x0, y0, x1, y1):
    p.tap(cell, doping, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def draw_finger(sample):
    polarity = sample.device.polarity
    cell = p.unit_finger(sample.name, polarity, sample.width, sample.length)

    # source, drain and gate pads
    metal = _boxes(cell, r.MET1)
    gate = max(metal, key=lambda box: box[1])
    columns = sorted((box for box in metal if box != gate), key=lambda box: box[0])
    _pin(cell, "S", columns[0])
    _pin(cell, "D", columns[-1])
    _pin(cell, "G", gate)

    # body tap left of the source
    x0, y0, x1, y1 = _boxes(cell, r.DIFF)[0]
    body = _tap_bar(cell, p.bulk_tap(polarity), x0 - BODY_GAP - p.TAP_WIDTH, y0, x0 - BODY_GAP, y1)
    _pin(cell, "B", body)
    if polarity == "p":
        # one n-well over the finger and its n-tap
        _, well_y0, well_x1, well_y1 = _boxes(cell, r.NWELL)[0]
        p.rect(cell, r.NWELL, body[0] - p.WELL_MARGIN, well_y0, well_x1, well_y1)

        # substrate tap right of the well, its psdm apart from the finger's
        left = max(well_x1 + WELL_TO_TAP, x1 + 2 * r.PSD_5A + r.PSD_2)
        substrate = _tap_bar(cell, "p", left, y0, left + p.TAP_WIDTH, y1)
        _pin(cell, "VSS", substrate)
    return cell


def draw_tap(sample):
    cell = gdstk.Cell(sample.name)
    if sample.doping == "p":
        p.substrate_tap(cell, 0, 0, sample.length)
        _pin(cell, "VSS", (0, 0, sample.length, p.TAP_WIDTH))
        return cell
    p.nwell_tap(cell, 0, 0, sample.length)
    _pin(cell, "VDD", (0, 0, sample.length, p.TAP_WIDTH))
    _substrate_below(cell, 0, 0, sample.length)
    return cell


def _substrate_below(cell, x0, well_y0, length):
    """A substrate p-tap under an n-tap whose bottom edge is well_y0, outside its well."""
    y0 = well_y0 - p.WELL_MARGIN - WELL_TO_TAP - p.TAP_WIDTH
    p.substrate_tap(cell, x0, y0, length)
    _pin(cell, "VSS", (x0, y0, x0 + length, y0 + p.TAP_WIDTH))


def draw_ring(sample):
    cell = gdstk.Cell(sample.name)
    width, height = sample.inner
    outer = p.guard_ring(cell, sample.doping, 0, 0, width, height)
    bottom = (outer[0], outer[1], outer[2], outer[1] + p.TAP_WIDTH)
    if sample.doping == "p":
        _pin(cell, "VSS", bottom)
        return cell
    p.well(cell, *outer)
    _pin(cell, "VDD", bottom)
    _substrate_below(cell, outer[0], outer[1], outer[2] - outer[0])
    return cell


def draw_vias(sample):
    cell = gdstk.Cell(sample.name)
    half = r.VIA_1A // 2
    for index, (top, layers) in enumerate(VIA_TOPS.items()):
        x = index * VIA_PITCH
        p.via_stack(cell, x, 0, top)
        _pin(cell, f"M{index + 1}", (x - half, -half, x + half, half), layers)
    return cell


def draw_resistor(sample):
    return resistors.build(sample.resistor, labels=True).cell


DRAW = {"finger": draw_finger, "tap": draw_tap, "ring": draw_ring, "vias": draw_vias, "resistor": draw_resistor}


# WRITING

def write_library(library_path, folder):
    """Write one GDS a cell of the library, and one a listed group; returns the paths written."""
    samples, group_paths, block_paths = load(library_path)
    cells = [DRAW[sample.kind](sample) for sample in samples]
    arrays = []
    for group_path in group_paths:
        group = groups.load(group_path)
        arrays.append((group.name, tiler.build(group)))
    routed = []
    for block_path in block_paths:
        block = blocks.load(block_path)
        routed.append((block.name, blocks.build(block)))
    taken = {sample.name for sample in samples}
    for name in [name for name, _ in arrays + routed]:
        if name in taken:
            raise HuntError(f"{library_path}: the group or block {name} has the name of another cell of the library")
        taken.add(name)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = folder / f"{cell.name}.gds"
        library.write_gds(str(path))
        written.append(path)
    for name, array in arrays:
        path = folder / f"{name}.gds"
        tiler.write(array, path)
        written.append(path)
    for name, built in routed:
        written.append(blocks.write(built, folder / f"{name}.gds"))
    return written
