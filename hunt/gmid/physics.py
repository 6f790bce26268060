"""Checking a gm/ID table for values no MOSFET can reach."""

import math
from dataclasses import dataclass

import numpy as np

from hunt.gmid.table import AXES
from hunt.kit import HuntError

CHARGE = 1.602176634e-19       # C
BOLTZMANN = 1.380649e-23       # J/K
ZERO_CELSIUS = 273.15
MIN_VDS = 0.1                  # V, below it the device is a resistor
MIN_ID = 1e-12                 # A, below it gm/ID is leakage and noise
HUMP_MARGIN = 0.01             # relative rise allowed on the falling branch


@dataclass(frozen=True)
class Finding:
    count: int                 # points past the limit or the margin
    worst: float
    l: float
    vsb: float
    vds: float
    vgs: float


@dataclass(frozen=True)
class Report:
    device: str
    corner: str
    temp: float
    limit: float               # q/kT in 1/V
    excess: Finding            # worst is the largest gm/ID over q/kT, flagged or not
    hump: Finding              # worst is the largest rise of gm/ID over its lowest value since the peak

    @property
    def nonphysical(self):
        return self.excess.count > 0 or self.hump.count > 0


def thermal_limit(temp):
    """q/kT in 1/V at TEMP in Celsius, the gm/ID of a slope factor of exactly 1."""
    return CHARGE / (BOLTZMANN * (temp + ZERO_CELSIUS))


def check(table, min_vds=MIN_VDS, min_id=MIN_ID, margin=HUMP_MARGIN):
    """Points of TABLE where gm/ID passes q/kT, or climbs again above its weak-inversion peak."""
    axes, ids, gm, temp = _inputs(table)
    limit = thermal_limit(temp)

    # CHECKED POINTS
    checked = (axes["vds"] >= min_vds - 1e-9)[None, None, :, None] & (ids > min_id)
    if not checked.any():
        raise HuntError(f"{_name(table)}: no point with VDS of at least {min_vds:g} V and id above {min_id:g} A to check")
    ratio = np.where(checked, gm / np.where(checked, ids, 1.0), np.nan)

    # PAST THE WEAK-INVERSION LIMIT
    excess = ratio / limit
    worst = _argmax(excess)
    excess_finding = _finding(axes, worst, int(np.sum(excess > 1.0)), excess[worst])

    # HUMPS ABOVE THE PEAK
    # Points below the peak are left out, because leakage can bend gm/ID there without a model fault.
    vgs_index = np.arange(len(axes["vgs"]))
    peak = np.argmax(np.where(checked, ratio, -np.inf), axis=-1)
    falling = checked & (vgs_index >= peak[..., None])
    lowest = np.fmin.accumulate(np.where(falling, ratio, np.nan), axis=-1)
    rise = np.where(falling, ratio / lowest, np.nan)
    worst = _argmax(rise)
    hump_finding = _finding(axes, worst, int(np.sum(rise > 1.0 + margin)), rise[worst])

    return Report(table.device, table.corner, temp, limit, excess_finding, hump_finding)


def _inputs(table):
    name = _name(table)
    temp = table.meta.get("temp") if isinstance(table.meta, dict) else None
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) or temp <= -ZERO_CELSIUS:
        raise HuntError(f"{name}: the table's meta gives no usable temperature ({temp!r})")
    axes = {}
    for axis in AXES:
        values = np.asarray(table.axes.get(axis, []), dtype=float)
        if values.ndim != 1 or len(values) < 2 or not np.isfinite(values).all() or not np.all(np.diff(values) > 0):
            raise HuntError(f"{name}: axis {axis} is missing or not rising")
        axes[axis] = values
    shape = tuple(len(axes[axis]) for axis in AXES)
    arrays = []
    for quantity in ("id", "gm"):
        if quantity not in table.values:
            raise HuntError(f"{name}: the table holds no {quantity}")
        values = np.asarray(table.values[quantity], dtype=float)
        if values.shape != shape:
            raise HuntError(f"{name}: {quantity} is shaped {values.shape}, not {shape} as the axes")
        if not np.isfinite(values).all():
            raise HuntError(f"{name}: {quantity} is not a number at {int(np.sum(~np.isfinite(values)))} points")
        arrays.append(values)
    return axes, arrays[0], arrays[1], float(temp)


def _name(table):
    return f"{getattr(table, 'device', '?')} at {getattr(table, 'corner', '?')}"


def _argmax(values):
    return np.unravel_index(int(np.nanargmax(values)), values.shape)


def _finding(axes, index, count, worst):
    where = {axis: float(axes[axis][position]) for axis, position in zip(AXES, index)}
    return Finding(count, float(worst), **where)
