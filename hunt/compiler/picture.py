"""Pictures of GDS cells in the kit's layer colours, drawn offscreen with KLayout."""

import os
import struct
from pathlib import Path

import klayout.lay as lay

from hunt.kit import KIT, HuntError
from hunt.compiler import measure

LAYER_PROPERTIES = Path(KIT, "libs.tech", "klayout", "tech", f"{KIT}.lyp")
MARGIN = 0.02          # border around the cell's box, a share of its longer side
OVERSAMPLING = 2

# The kit's colours are chosen for a dark canvas. On white its pale li1 and the pin labels fade out.
BACKGROUND = "#000000"

_PNG = b"\x89PNG\r\n\x1a\n"


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HuntError("PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise HuntError(f"no layer properties at $PDK_ROOT/{LAYER_PROPERTIES} ({path})")
    return path


def top_cell(gds_path):
    """The layout of a GDS file and its single top cell, which must hold shapes."""
    layout, top = measure.read_top(gds_path, "a picture")
    if top.bbox().empty():
        raise HuntError(f"{gds_path}: the top cell {top.name} holds no shapes")
    return layout, top


def _png_size(path):
    head = Path(path).read_bytes()[:24]
    if len(head) < 24 or not head.startswith(_PNG) or head[12:16] != b"IHDR":
        raise HuntError(f"{path}: KLayout wrote no PNG")
    return struct.unpack(">II", head[16:24])


def draw(gds_path, png_path, width=1600):
    """Draw the top cell of a GDS, every level of its hierarchy, into a PNG of the given width in pixels.

    Returns the PNG's path and the cell's width and height in um.
    """
    if not isinstance(width, int) or width < 1:
        raise HuntError(f"a picture is at least 1 pixel wide, not {width!r}")
    properties = layer_properties()
    layout, top = top_cell(gds_path)
    box = top.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    view_box = box.enlarged(margin, margin)
    height = max(1, round(width * view_box.height() / view_box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    view.add_missing_layers()
    view.max_hier()

    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image_with_options(str(png_path), width, height, 0, OVERSAMPLING, 0, view_box, False)
        written = _png_size(png_path)
    except (RuntimeError, OSError, HuntError) as error:
        png_path.unlink(missing_ok=True)
        raise HuntError(f"{png_path}: the picture of {gds_path} was not written ({str(error).splitlines()[0]})") from None
    if written != (width, height):
        png_path.unlink()
        raise HuntError(f"{png_path}: KLayout wrote {written[0]} x {written[1]} pixels, not {width} x {height}")
    return png_path, box.width(), box.height()
