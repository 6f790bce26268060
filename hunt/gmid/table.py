"""Looking up the gm/ID tables: every axis interpolated, nothing extrapolated."""

import json
import math
import zipfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from hunt import kit
from hunt.gmid.sweep import FORMAT, QUANTITIES
from hunt.kit import HuntError

ROOT = Path("build/gmid")
AXES = ("l", "vsb", "vds", "vgs")
LOGARITHMIC = ("id", "gm", "gds", "gmb", "ibs", "ibd")     # near exponential in VGS, VSB and L
BISECTIONS = 40


@dataclass(frozen=True)
class Sizing:
    gm_id: float
    current: float
    l: float
    vds: float
    vsb: float
    vgs: float
    width_um: float
    fingers: float
    gm: float
    gds: float
    gmb: float
    vth: float
    cgg: float


class Table:
    def __init__(self, path, meta, axes, values):
        self.path = path
        self.meta = meta
        self.corner = meta["corner"]
        self.device = meta["device"]
        self.axes = axes
        self.values = values
        self.width_um = meta["fingers"] * meta["finger_um"]
        self._log_l = np.log(axes["l"])

    def __repr__(self):
        return f"Table({self.device} at {self.corner})"

    # POINT LOOKUP
    def lookup(self, name, l, vgs, vds, vsb=0.0):
        """A quantity, or a ratio such as gm/id, id/w (A per um of width) or gm/cgg, at (L, VGS, VDS, VSB)."""
        point = self._point(l, vgs, vds, vsb)
        return self._expression(name, point)

    def log_slope(self, name, l, vgs, vds, vsb=0.0):
        """d(ln NAME)/dVGS at a point, such as gm/ID for id, over one VGS step either side (one side at an edge)."""
        self._point(l, vgs, vds, vsb)
        grid = self.axes["vgs"]
        step = grid[1] - grid[0]
        low, high = max(vgs - step, grid[0]), min(vgs + step, grid[-1])
        below, above = (self.lookup(name, l, value, vds, vsb) for value in (low, high))
        if not (below > 0 and above > 0):
            raise HuntError(f"{name} of {self.device} at {self.corner} is not positive near VGS = {vgs:g} V, "
                            f"so it has no logarithmic slope")
        return float((math.log(above) - math.log(below)) / (high - low))

    def _expression(self, name, point):
        text = name.replace(" ", "").lower()
        if text == "ft":
            return self._quantity("gm", point) / (2 * math.pi * self._quantity("cgg", point))
        if "/" in text:
            top, bottom = text.split("/", 1)
            return self._operand(top, point, name) / self._operand(bottom, point, name)
        return self._operand(text, point, name)

    def _operand(self, text, point, name):
        if text == "w":
            return np.full(np.shape(point[0]), self.width_um)
        if text not in QUANTITIES:
            raise HuntError(f"'{name}': the tables hold {', '.join(QUANTITIES)}, w and ft, and ratios of them")
        return self._quantity(text, point)

    def _point(self, l, vgs, vds, vsb):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vsb, vds, vgs)))
        for axis, value in zip(AXES, arrays):
            low, high = self.axes[axis][0], self.axes[axis][-1]
            outside = (value < low - 1e-9) | (value > high + 1e-9) | ~np.isfinite(value)
            if outside.any():
                bad = value[outside].flat[0]
                raise HuntError(f"{axis.upper()} = {bad:g} is outside the {self.device} table at {self.corner} "
                                f"({low:g} to {high:g}); the tables never extrapolate")
        return arrays

    def _quantity(self, name, point):
        l, vsb, vds, vgs = (np.atleast_1d(value).ravel() for value in point)
        il, tl = _locate(self._log_l, np.log(l))
        iv, tv = _locate(self.axes["vsb"], vsb)
        idd, td = _locate(self.axes["vds"], vds)
        ig, tg = _locate(self.axes["vgs"], vgs)
        data = self.values[name]
        cube = np.empty((len(l), 2, 2, 2, 2))
        for a in (0, 1):
            for b in (0, 1):
                for c in (0, 1):
                    for d in (0, 1):
                        cube[:, a, b, c, d] = data[il + a, iv + b, idd + c, ig + d]

        # VDS first and linear, because id and gm fall to zero at VDS = 0.
        cube = cube[:, :, :, 0, :] * (1 - td)[:, None, None, None] + cube[:, :, :, 1, :] * td[:, None, None, None]
        logarithmic = name in LOGARITHMIC and (cube > 0).all(axis=(1, 2, 3))
        if name in LOGARITHMIC:
            cube = np.where(logarithmic[:, None, None, None], np.log(np.where(cube > 0, cube, 1.0)), cube)
        cube = cube[:, :, :, 0] * (1 - tg)[:, None, None] + cube[:, :, :, 1] * tg[:, None, None]
        cube = cube[:, :, 0] * (1 - tv)[:, None] + cube[:, :, 1] * tv[:, None]
        result = cube[:, 0] * (1 - tl) + cube[:, 1] * tl
        if name in LOGARITHMIC:
            result = np.where(logarithmic, np.exp(result), result)
        result = result.reshape(np.shape(point[0]))
        return result if result.ndim else float(result)

    # GM/ID AS THE INPUT
    def vgs_at(self, gm_id, l, vds, vsb=0.0):
        """The VGS at which the device runs at GM_ID (1/V), on the branch above its peak gm/ID."""
        if vds < self.axes["vds"][1] - 1e-9:
            raise HuntError(f"a gm/ID lookup needs VDS of at least {self.axes['vds'][1]:g} V, where the device conducts")
        grid = self.axes["vgs"]
        ratio = self.lookup("gm/id", l, grid, vds, vsb)
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise HuntError(f"gm/ID = {gm_id:g} /V is outside the {self.device} table at {self.corner} for L = {l:g}, "
                            f"VDS = {vds:g}, VSB = {vsb:g} ({branch[-1]:.3g} to {branch[0]:.3g} /V)")
        step = peak + int(np.argmax(branch <= gm_id))
        if step == peak:
            return float(grid[peak])
        low, high = grid[step - 1], grid[step]
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if self.lookup("gm/id", l, middle, vds, vsb) > gm_id:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))

    def at_gm_id(self, name, gm_id, l, vds, vsb=0.0):
        return self.lookup(name, l, self.vgs_at(gm_id, l, vds, vsb), vds, vsb)

    def size(self, gm_id, current, l, vds, vsb=0.0):
        """Width and VGS for a drain current at a gm/ID, with the small-signal figures that follow."""
        if not current > 0:
            raise HuntError(f"a device is sized for a positive current, not {current:g} A")
        vgs = self.vgs_at(gm_id, l, vds, vsb)
        scale = current / self.lookup("id", l, vgs, vds, vsb)
        figures = {name: scale * self.lookup(name, l, vgs, vds, vsb) for name in ("gm", "gds", "gmb", "cgg")}
        return Sizing(gm_id, current, l, vds, vsb, vgs, scale * self.width_um, scale * self.meta["fingers"],
                      vth=self.lookup("vth", l, vgs, vds, vsb), **figures)


def _locate(axis, value):
    index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, np.clip(fraction, 0.0, 1.0)


# LOADING
def path_of(corner, device, root=ROOT):
    return Path(root) / corner / f"{device}.npz"


def load(corner, device, root=ROOT, kit_name=kit.KIT):
    """The table of DEVICE at CORNER, and no other corner's."""
    kit.check_kit(kit_name)
    device = kit.device_type(device).name
    root = Path(root)
    if not root.is_dir():
        raise HuntError(f"no gm/ID tables at {root}; build them with 'make tables'")
    known = sorted(folder.name for folder in root.iterdir() if folder.is_dir() and folder.name != "run")
    if corner not in known:
        raise HuntError(f"unknown corner '{corner}': the tables at {root} hold {', '.join(known) or 'none'}")
    path = path_of(corner, device, root)
    if not path.is_file():
        raise HuntError(f"no {device} table at {path}; build the tables with 'make tables'")
    stat = path.stat()
    return _read(str(path.resolve()), stat.st_mtime_ns, stat.st_size, corner, device)


@lru_cache(maxsize=32)
def _read(path, modified, size, corner, device):
    try:
        with np.load(path, allow_pickle=False) as data:
            meta = json.loads(str(data["meta"]))
            axes = {name: np.array(data[f"axis_{name}"], dtype=float) for name in AXES}
            values = {name: np.array(data[name]) for name in QUANTITIES}
    except (OSError, ValueError, KeyError, zipfile.BadZipFile, json.JSONDecodeError, EOFError) as error:
        raise HuntError(f"{path}: garbled gm/ID table ({error})") from None
    if not isinstance(meta, dict) or meta.get("format") != FORMAT:
        raise HuntError(f"{path}: a table of format {FORMAT} was expected; rebuild with 'make tables'")
    if meta.get("corner") != corner or meta.get("device") != device:
        raise HuntError(f"{path}: holds {meta.get('device')} at {meta.get('corner')}, not {device} at {corner}")
    shape = tuple(len(axes[name]) for name in AXES)
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
            raise HuntError(f"{path}: garbled gm/ID table (axis {name} is not rising)")
    for name, array in values.items():
        if array.shape != shape or not np.issubdtype(array.dtype, np.floating) or not np.isfinite(array).all():
            raise HuntError(f"{path}: garbled gm/ID table ({name} does not fill the axes)")
    # Loaded tables are shared between callers, so nobody may write into them.
    for array in (*axes.values(), *values.values()):
        array.setflags(write=False)
    return Table(path, meta, axes, values)


def load_corners(device, corners, root=ROOT):
    return {corner: load(corner, device, root) for corner in corners}


def worst(tables, name, pick, **point):
    """(corner, value) of the largest (pick = 'max') or smallest ('min') value over the tables of several corners."""
    if not tables:
        raise HuntError("no table to pick a worst corner from")
    return extreme({corner: float(table.lookup(name, **point)) for corner, table in tables.items()}, pick)


def extreme(values, pick):
    """(key, value) of the largest (pick = 'max') or smallest ('min') of a dict of figures."""
    if pick not in ("max", "min"):
        raise HuntError(f"pick is 'max' or 'min', not '{pick}'")
    if not values:
        raise HuntError("no figure to pick a worst corner from")
    key = (max if pick == "max" else min)(values, key=values.get)
    return key, values[key]
