"""The table sweep: one ngspice process a device and corner, every length in one circuit."""

import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hunt import kit
from hunt.gmid import raw, spice
from hunt.kit import HuntError

DECK = Path(__file__).parent / "decks" / "sweep.cir"
FORMAT = 2
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "ibs", "ibd")
SAVED = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "ibs", "ibd")
FINGERS = 2                      # as the netlister writes a unit


def _axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass(frozen=True)
class Grid:
    # Denser at the short end and just below each bin's top length, where the models bend.
    lengths: tuple = (0.35, 0.38, 0.41, 0.44, 0.47, 0.49, 0.5, 0.53, 0.57, 0.62, 0.68, 0.74, 0.8, 0.86, 0.92, 0.97,
                      0.99, 1.0, 1.1, 1.22, 1.36, 1.5, 1.7, 1.9, 1.98, 2.0, 2.06, 2.14, 2.24, 2.4, 2.7, 3.05, 3.5, 4.0,
                      4.7, 5.5, 6.5, 8.0)
    vgs: tuple = (0.0, 1.26, 0.01)       # start, stop, step in volts
    vds: tuple = (0.0, 1.26, 0.03)
    vsb: tuple = (-0.6, 0.9, 0.1)
    finger_um: float = kit.UNIT_FINGER_W_UM

    def axes(self):
        return {"l": np.array(self.lengths, dtype=float), "vsb": _axis(*self.vsb),
                "vds": _axis(*self.vds), "vgs": _axis(*self.vgs)}


def deck(device, corner, grid, template=DECK):
    """The sweep deck's text. Voltages are source-referred magnitudes, so a pfet's sweep runs negative."""
    sign = device.sign
    axes = grid.axes()
    devices = [f"x{index} d g 0 b {device.model} w={FINGERS * grid.finger_um:g} l={length:g} nf={FINGERS}"
               for index, length in enumerate(axes["l"])]
    saves = ["save " + " ".join(f"@m.x{index}.m{device.model}[{name}]" for name in SAVED) for index in range(len(axes["l"]))]
    sweeps = []
    for vsb in axes["vsb"]:
        sweeps += [f"alter vb dc = {-sign * vsb:g}",
                   f"dc vg 0 {sign * grid.vgs[1]:g} {sign * grid.vgs[2]:g} vd 0 {sign * grid.vds[1]:g} {sign * grid.vds[2]:g}",
                   "write sweep.raw"]
    text = Path(template).read_text()
    return text.format(model=device.model, corner=corner.name, library=spice.library_line(corner.process),
                       temp=f"{corner.temp:g}", devices="\n".join(devices), saves="\n".join(saves), sweeps="\n".join(sweeps))


_VECTOR = re.compile(r"^(?:[iv]\()?@m\.x(\d+)\.m[\w.]+\[(\w+)\]\)?$")


def assemble(plots, device, grid):
    """The table's arrays, shape (l, vsb, vds, vgs), from the sweep's plots, or a refusal."""
    axes = grid.axes()
    shape = tuple(len(axes[name]) for name in ("l", "vsb", "vds", "vgs"))
    if len(plots) != shape[1]:
        raise HuntError(f"the sweep wrote {len(plots)} plots, not one for each of the {shape[1]} VSB values")
    sign = device.sign
    expected = np.tile(sign * axes["vgs"], shape[2])
    saved = {name: np.empty(shape) for name in SAVED}
    for index_vsb, plot in enumerate(plots):
        sweep = plot.get("v(v-sweep)")
        if sweep is None or sweep.shape != expected.shape or np.max(np.abs(sweep - expected)) > 1e-6:
            raise HuntError(f"plot {index_vsb + 1} of the sweep does not run over the VGS and VDS grid")
        found = set()
        for vector, values in plot.items():
            match = _VECTOR.match(vector)
            if match:
                index_l, name = int(match[1]), match[2]
                if name in saved and index_l < shape[0]:
                    saved[name][index_l, index_vsb] = values.reshape(shape[2], shape[3])
                    found.add((index_l, name))
        missing = [f"x{index}[{name}]" for index in range(shape[0]) for name in SAVED if (index, name) not in found]
        if missing:
            raise HuntError(f"plot {index_vsb + 1} of the sweep lacks {', '.join(missing[:4])}")
    for name, values in saved.items():
        bad = ~np.isfinite(values)
        if bad.any():
            raise HuntError(f"{name} is not a number at {int(bad.sum())} points of the sweep")

    # ngspice's BSIM4 gives a pfet's id and vth as magnitudes already, which the strongest point checks.
    strongest = saved["id"][:, :, -1, -1]
    if not (strongest > 0).all():
        raise HuntError(f"id at the largest VGS and VDS is not positive for every length and VSB ({strongest.min():.3g} A)")

    # Overlap and junction parts are added to the intrinsic ones as ngspice's BSIM4 reports them.
    tables = {
        "id": saved["id"],
        "gm": saved["gm"],
        "gds": saved["gds"],
        "gmb": saved["gmbs"],
        "vth": saved["vth"],
        "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"],
        "cgs": -saved["cgs"] + saved["cgso"],
        "cgd": -saved["cgd"] + saved["cgdo"],
        "cdd": saved["cdd"] + saved["cgdo"] + saved["capbd"],
        "ibs": saved["ibs"],            # junction currents, positive when forward biased for both devices
        "ibd": saved["ibd"],
    }
    return {name: tables[name].astype(np.float32) for name in QUANTITIES}


def save(path, meta, axes, tables):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **{f"axis_{name}": values for name, values in axes.items()}, **tables)
    partial.replace(path)


def sweep(device, corner, grid, folder, template=DECK):
    """Run one device at one corner and write its table. Returns (path, seconds)."""
    start = time.monotonic()
    folder = Path(folder)
    run_folder = folder / "run" / f"{corner.name}-{device.name}"
    spice.run(deck(device, corner, grid, template), run_folder, "sweep")
    plots = raw.read(run_folder / "sweep.raw")
    tables = assemble(plots, device, grid)
    (run_folder / "sweep.raw").unlink()
    meta = {"format": FORMAT, "device": device.name, "model": device.model, "corner": corner.name,
            "process": corner.process, "temp": corner.temp, "library": f"$PDK_ROOT/{spice.LIBRARY} {corner.process}",
            "finger_um": grid.finger_um, "fingers": FINGERS, "generator": "hunt tables"}
    path = folder / corner.name / f"{device.name}.npz"
    save(path, meta, grid.axes(), tables)
    return path, time.monotonic() - start
