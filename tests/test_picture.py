import hashlib
import struct

import gdstk
import pytest

from hunt import cli
from hunt.compiler import picture
from hunt.kit import HuntError


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n" and head[12:16] == b"IHDR"
    return struct.unpack(">II", head[16:24])


def write(path, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def device(name, width, height):
    """Diffusion, a poly finger and a met1 strip filling a box of the given size, um."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0.25 * height), (width, 0.75 * height), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.4 * width, 0), (0.6 * width, height), layer=66, datatype=20))
    cell.add(gdstk.rectangle((0, 0.4 * height), (0.2 * width, 0.6 * height), layer=68, datatype=20))
    return cell


def nested(path, width, height):
    """The device two levels below the top cell."""
    inner = device("inner", width, height)
    middle = gdstk.Cell("middle")
    middle.add(gdstk.Reference(inner))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(middle))
    return write(path, top, middle, inner)


# DRAWING

@pytest.mark.parametrize("width, height", [(4.0, 2.0), (2.0, 4.0)])
def test_picture_has_the_asked_width_and_the_cell_shape(tmp_path, width, height):
    png, cell_width, cell_height = picture.draw(nested(tmp_path / "top.gds", width, height), tmp_path / "top.png", 400)

    assert png == tmp_path / "top.png"
    assert (cell_width, cell_height) == pytest.approx((width, height), abs=1e-9)
    pixels_x, pixels_y = png_size(png)
    assert pixels_x == 400

    # the view box is the cell's box with a border of 2% of its longer side
    border = 2 * 0.02 * max(width, height)
    assert pixels_y == round(400 * (height + border) / (width + border))


def test_every_level_is_drawn(tmp_path):
    flat = picture.draw(write(tmp_path / "flat.gds", device("top", 4.0, 2.0)), tmp_path / "flat.png", 300)[0]
    deep = picture.draw(nested(tmp_path / "deep.gds", 4.0, 2.0), tmp_path / "deep.png", 300)[0]
    plate = gdstk.Cell("top")
    plate.add(gdstk.rectangle((0, 0), (4.0, 2.0), layer=69, datatype=20))
    other = picture.draw(write(tmp_path / "other.gds", plate), tmp_path / "other.png", 300)[0]

    # a view that stops above the shapes draws only the frame and name of the top cell, the same for both
    assert digest(flat) != digest(other)
    assert digest(deep) == digest(flat)


def test_one_pixel_is_the_narrowest_picture(tmp_path):
    gds = write(tmp_path / "top.gds", device("top", 4.0, 2.0))
    assert png_size(picture.draw(gds, tmp_path / "one.png", 1)[0])[0] == 1
    with pytest.raises(HuntError, match="at least 1 pixel"):
        picture.draw(gds, tmp_path / "none.png", 0)
    assert not (tmp_path / "none.png").exists()


class FaultyView:
    """Stands in for KLayout's view and writes the given bytes in place of the picture."""

    written = b""

    def __getattr__(self, name):
        return lambda *arguments: None

    def save_image_with_options(self, path, *arguments):
        with open(path, "wb") as stream:
            stream.write(self.written)


@pytest.mark.parametrize("written, message", [
    (b"no picture at all", "KLayout wrote no PNG"),
    (b"\x89PNG\r\n\x1a\n" + struct.pack(">I4sII", 13, b"IHDR", 399, 200), "wrote 399 x 200 pixels, not 400 x"),
])
def test_a_wrong_picture_is_refused_and_removed(tmp_path, monkeypatch, written, message):
    gds = write(tmp_path / "top.gds", device("top", 4.0, 2.0))
    monkeypatch.setattr(FaultyView, "written", written)
    monkeypatch.setattr(picture.lay, "LayoutView", FaultyView)
    with pytest.raises(HuntError, match=message):
        picture.draw(gds, tmp_path / "top.png", 400)
    assert not (tmp_path / "top.png").exists()


# REFUSALS

def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(HuntError, match=r"none\.gds: no such GDS file"):
        picture.draw(tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(HuntError, match=r"garbled\.gds: not a readable GDS"):
        picture.draw(path, tmp_path / "garbled.png")
    assert not (tmp_path / "garbled.png").exists()


def test_two_top_cells_are_refused(tmp_path):
    path = write(tmp_path / "two.gds", device("left", 2.0, 2.0), device("right", 2.0, 2.0))
    with pytest.raises(HuntError, match=r"two\.gds: 2 top cells \(left, right\), a picture needs exactly one"):
        picture.draw(path, tmp_path / "two.png")
    assert not (tmp_path / "two.png").exists()


def test_empty_top_cell_is_refused(tmp_path):
    path = write(tmp_path / "empty.gds", gdstk.Cell("empty"))
    with pytest.raises(HuntError, match=r"empty\.gds: the top cell empty holds no shapes"):
        picture.draw(path, tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_unset_kit_is_refused(tmp_path, monkeypatch):
    gds = write(tmp_path / "top.gds", device("top", 2.0, 2.0))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HuntError, match="PDK_ROOT is not set"):
        picture.draw(gds, tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


def test_kit_without_layer_colours_is_refused(tmp_path, monkeypatch):
    gds = write(tmp_path / "top.gds", device("top", 2.0, 2.0))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(HuntError, match=r"no layer properties at \$PDK_ROOT/sky130A/libs\.tech/klayout/tech/sky130A\.lyp"):
        picture.draw(gds, tmp_path / "top.png")
    assert not (tmp_path / "top.png").exists()


# COMMAND LINE

def test_command_names_each_picture_after_its_cell(tmp_path, capsys):
    first = write(tmp_path / "a.gds", device("alpha", 4.0, 2.0))
    second = write(tmp_path / "b.gds", device("beta", 2.0, 3.0))
    assert cli.main(["picture", str(first), str(second), "-o", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{tmp_path / 'out' / 'alpha.png'}: 4.000 x 2.000 um",
                                                    f"{tmp_path / 'out' / 'beta.png'}: 2.000 x 3.000 um"]
    assert png_size(tmp_path / "out" / "alpha.png")[0] == 1600


def test_command_refuses_a_cell_drawn_twice_before_drawing(tmp_path, capsys):
    first = write(tmp_path / "a.gds", device("alpha", 4.0, 2.0))
    second = write(tmp_path / "b.gds", device("alpha", 2.0, 3.0))
    assert cli.main(["picture", str(first), str(second), "-o", str(tmp_path / "out")]) == 2
    assert "both hold the cell alpha" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_refuses_a_bad_file_before_drawing(tmp_path, capsys):
    first = write(tmp_path / "a.gds", device("alpha", 4.0, 2.0))
    assert cli.main(["picture", str(first), str(tmp_path / "none.gds"), "-o", str(tmp_path / "out")]) == 2
    assert "none.gds: no such GDS file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
