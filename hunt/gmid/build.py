"""Building every corner's tables and the mismatch fit, in parallel, into a fresh folder."""

import json
import os
import shutil
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from hunt import kit
from hunt.gmid import mismatch, spice, sweep
from hunt.gmid.corners import read_corners
from hunt.gmid.table import ROOT
from hunt.kit import HuntError

MANIFEST = "manifest.json"


def cores():
    return len(os.sched_getaffinity(0))


def build(output=ROOT, limits=None, jobs=None, template=sweep.DECK, grid=None, plan=None, report=print):
    """Sweep every device at every corner and fit the mismatch. Either all is written, or nothing."""
    output = Path(output)
    grid = grid or sweep.Grid()
    plan = plan or mismatch.Plan()
    corners = read_corners(limits)
    for corner in corners:
        if corner.vdd > grid.vgs[1] + 1e-9 or corner.vdd > grid.vds[1] + 1e-9:
            raise HuntError(f"corner {corner.name} runs at {corner.vdd} V, past the tables' {grid.vgs[1]} V")
    typical = _typical(corners)
    spice.kit_root()

    staging = output.with_name(output.name + ".partial")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    start = time.monotonic()
    seconds, fits = {}, {}
    devices = list(kit.DEVICES.values())
    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        work = {}
        for device in devices:
            work[pool.submit(mismatch.monte_carlo, device, typical, plan, staging)] = ("mismatch", device.name)
        for corner in corners:
            for device in devices:
                work[pool.submit(sweep.sweep, device, corner, grid, staging, template)] = (corner.name, device.name)
        done, waiting = wait(work, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            for future in waiting:
                future.cancel()
            wait(waiting)
            corner, device = work[failed[0]]
            raise HuntError(f"the table build stopped at {device}, {corner}: {failed[0].exception()}; "
                            f"{output} was left as it was")
        for future, (corner, device) in work.items():
            result, taken = future.result()
            seconds[f"{corner}/{device}"] = round(taken, 1)
            if corner == "mismatch":
                fits[device] = result
            report(f"{corner} {device}: {taken:.1f} s")

    mismatch.save(staging / mismatch.FILE, fits)
    wall = time.monotonic() - start
    manifest = {"generator": "hunt tables", "library": f"$PDK_ROOT/{spice.LIBRARY}", "corners": [corner.name for corner in corners],
                "devices": [device.name for device in devices], "lengths": list(grid.lengths), "vgs": list(grid.vgs),
                "vds": list(grid.vds), "vsb": list(grid.vsb), "finger_um": grid.finger_um, "jobs": jobs or cores(),
                "seconds": seconds, "wall_seconds": round(wall, 1)}
    (staging / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")

    old = output.with_name(output.name + ".old")
    shutil.rmtree(old, ignore_errors=True)
    if output.exists():
        output.rename(old)
    staging.rename(output)
    shutil.rmtree(old, ignore_errors=True)
    size = sum(path.stat().st_size for path in output.rglob("*.npz"))
    report(f"tables: {len(corners)} corners x {len(devices)} devices in {wall:.0f} s on {jobs or cores()} jobs, {size / 1e6:.0f} MB")
    return manifest


def _typical(corners):
    typical = [corner for corner in corners if corner.process == "tt"]
    if not typical:
        raise HuntError("no typical corner in the limits files, so the mismatch fit has no conditions")
    return typical[0]


def refit(output=ROOT, limits=None, plan=None, report=print):
    """Fit the mismatch again into the tables at OUTPUT, whose sweeps are kept."""
    output = Path(output)
    if not (output / MANIFEST).is_file():
        raise HuntError(f"no tables at {output}; build them with 'make tables'")
    typical = _typical(read_corners(limits))
    plan = plan or mismatch.Plan()
    spice.kit_root()
    devices = list(kit.DEVICES.values())
    with ThreadPoolExecutor(max_workers=min(len(devices), cores())) as pool:
        runs = list(pool.map(lambda device: mismatch.monte_carlo(device, typical, plan, output), devices))
    for device, (_, taken) in zip(devices, runs):
        report(f"mismatch {device.name}: {taken:.1f} s")
    mismatch.save(output / mismatch.FILE, {device.name: fit for device, (fit, _) in zip(devices, runs)})
