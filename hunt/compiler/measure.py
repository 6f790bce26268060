"""Figures read back from a written array's GDS."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hunt.compiler import rules as r
from hunt.kit import HuntError


@dataclass(frozen=True)
class GateArea:
    active_um2: float
    dummy_um2: float
    cell_um2: float

    @property
    def active_share(self):
        return self.active_um2 / self.cell_um2


def read_top(path, purpose="an array"):
    """The layout of a GDS file and its one top cell; purpose names what needs exactly one."""
    path = Path(path)
    if not path.is_file():
        raise HuntError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HuntError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise HuntError(f"{path}: {len(tops)} top cells{f' ({names})' if names else ''}, {purpose} needs exactly one")
    return layout, tops[0]


def gate_area(path):
    """Drawn gate area of a tiled array, active units and dummies apart, and the cell's box.

    Every diffusion strip of an array is one row, with a dummy finger at each end.
    """
    layout, top = read_top(path)
    scale = layout.dbu ** 2
    diff = db.Region(top.begin_shapes_rec(layout.layer(*r.DIFF))).merged()
    gates = db.Region(top.begin_shapes_rec(layout.layer(*r.POLY))) & diff
    if diff.is_empty() or gates.is_empty():
        raise HuntError(f"{path}: no gate in the top cell {top.name}")

    active = dummy = 0
    for strip in diff.each():
        fingers = sorted((gates & db.Region(strip)).merged().each(), key=lambda polygon: polygon.bbox().left)
        if len(fingers) < 3:
            box = strip.bbox()
            raise HuntError(f"{path}: the diffusion at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) "
                            f"um holds {len(fingers)} gates, not a row with a dummy at each end")
        dummy += fingers[0].area() + fingers[-1].area()
        active += sum(finger.area() for finger in fingers[1:-1])

    box = top.bbox()
    return GateArea(active_um2=active * scale, dummy_um2=dummy * scale, cell_um2=box.area() * scale)
