"""gm/ID charts of every corner, one PNG a device."""

import json
from pathlib import Path

import numpy as np

from hunt import kit
from hunt.gmid import physics, table
from hunt.kit import HuntError

LENGTHS = (0.35, 2.0)          # um, one row each
VDS = 0.6
VSB = 0.0
DPI = 100
FOOTNOTE = "made by make plots (hunt plots -o {output}) from {root}"


def corner_names(root):
    manifest = Path(root) / "manifest.json"
    try:
        names = json.loads(manifest.read_text())["corners"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HuntError(f"cannot read the corners from {manifest} ({error}); build the tables with 'make tables'") from None
    if not isinstance(names, list) or not names:
        raise HuntError(f"{manifest} names no corner")
    return [str(name) for name in names]


def curves(subject, l, vds=VDS, vsb=VSB):
    """id/W, gm/ID, gm/gds and ft over the VGS axis, with id above the noise floor of the physics check."""
    vgs = subject.axes["vgs"]
    ids = subject.lookup("id", l, vgs, vds, vsb)
    kept = ids > physics.MIN_ID
    if kept.sum() < 2:
        raise HuntError(f"{subject}: no current at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
    vgs = vgs[kept]
    result = {"vgs": vgs}
    for name in ("id/w", "gm/id", "gm/gds", "ft"):
        result[name] = subject.lookup(name, l, vgs, vds, vsb)

    # Gain and ft are drawn on the branch above the gm/ID peak only, where a design point can sit.
    result["peak"] = int(np.argmax(result["gm/id"]))
    return result


def draw(device, tables, output, root):
    try:
        import matplotlib
    except ImportError:
        raise HuntError("the plots need matplotlib; install the project's 'plot' extra") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(len(LENGTHS), 3, figsize=(13, 4.0 * len(LENGTHS) + 1.0), sharex="col",
                                     squeeze=False)
    colours = pyplot.get_cmap("tab10").colors
    temperatures = sorted({subject.meta["temp"] for subject in tables.values()})

    for row, l in zip(panels, LENGTHS):
        density, gain, transit = row
        for number, (corner, subject) in enumerate(tables.items()):
            found = curves(subject, l)
            strong = slice(found["peak"], None)
            style = {"color": colours[number % len(colours)], "linewidth": 1.2,
                     "label": f"{corner} ({subject.meta['temp']:g} C)"}
            density.plot(found["id/w"], found["gm/id"], **style)
            gain.plot(found["gm/id"][strong], found["gm/gds"][strong], **style)
            transit.plot(found["gm/id"][strong], found["ft"][strong], **style)

        # q/kT marks
        for temp in temperatures:
            limit = physics.thermal_limit(temp)
            density.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
            density.annotate(f"q/kT at {temp:g} C", (0.99, limit), xycoords=("axes fraction", "data"),
                             ha="right", va="bottom", fontsize=7, color="grey")

        density.set_xscale("log")
        density.set_ylabel("gm/ID (1/V)")
        gain.set_ylabel("gm/gds")
        transit.set_yscale("log")
        transit.set_ylabel("ft = gm / (2 pi cgg) (Hz)")
        for panel in row:
            panel.grid(True, which="major", linewidth=0.4, alpha=0.6)
        density.set_title(f"L = {l:g} um: gm/ID against id/W", fontsize=10)
        gain.set_title(f"L = {l:g} um: intrinsic gain", fontsize=10)
        transit.set_title(f"L = {l:g} um: transit frequency", fontsize=10)

    panels[-1][0].set_xlabel("id/W (A/um)")
    panels[-1][1].set_xlabel("gm/ID (1/V)")
    panels[-1][2].set_xlabel("gm/ID (1/V)")
    handles, labels = panels[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper right", ncol=len(labels), fontsize=8, frameon=False)
    figure.suptitle(f"{device}, VDS = {VDS:g} V, VSB = {VSB:g} V", x=0.01, ha="left", fontsize=12)
    figure.text(0.01, 0.005, FOOTNOTE.format(output=output.as_posix(), root=Path(root).as_posix()),
                fontsize=7, color="grey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 0.95))

    path = output / f"{device}.png"
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return path


def plot(output, root=table.ROOT):
    output = Path(output)
    names = corner_names(root)
    tables = {device: {corner: table.load(corner, device, root) for corner in names} for device in kit.DEVICES}
    output.mkdir(parents=True, exist_ok=True)
    return [draw(device, corners, output, root) for device, corners in tables.items()]

