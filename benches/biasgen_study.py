"""The bias generator's spread by device group, its supply step by cause and its resistor levels, as markdown."""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hunt import bench, netlist
from hunt.gmid import build
from hunt.gmid import corners as corner_list
from hunt.gmid.corners import Corner
from hunt.sizer import biasgen, cdu

GROUPS = {"mirror": ("PA", "PB"), "pair": ("M1", "M2"), "output": ("MO",),
          "start-up": ("SK", "SD1", "SD2", "SD3", "SD4", "SU")}
STEP_PARTS = {"MO": ("MO",), "mirror": ("PA", "PB"), "M2": ("M2",), "M1": ("M1",)}
CROSSINGS = [Corner("ss_cold_res_low", "ss", -40, 1.14, "low", "low"), Corner("ff_hot_res_high", "ff", 85, 1.26, "high", "high"),
             Corner("ff_hot_low_supply", "ff", 85, 1.14, "low", "low"), Corner("fs_hot_low_supply", "fs", 85, 1.14),
             Corner("sf_hot_low_supply", "sf", 85, 1.14)]


def percent(value):
    return f"{100 * value:.2f}"


def shares(result):
    lines = ["| corner | IOUT (uA) | sigma (%) | " + " | ".join(f"{name} (%)" for name in GROUPS)
             + " | R1 | 3 sigma (uA) | supply (uA) |", "|" + " --- |" * (len(GROUPS) + 6)]
    for analysis in result.analyses:
        figures, devices = analysis["figures"], analysis["mismatch"]["devices"]
        iout = figures["iout"]
        parts = [math.sqrt(sum(devices[name]["sigma"] ** 2 for name in names if name in devices)) / iout
                 for names in GROUPS.values()]
        lines.append(f"| {analysis['corner']} | {iout * 1e6:.3f} | {percent(figures['sigma_relative'])} | "
                     + " | ".join(percent(part) for part in parts)
                     + f" | 0 | {figures['iout_3sigma_low'] * 1e6:.3f} to {figures['iout_3sigma_high'] * 1e6:.3f}"
                     f" | {figures['supply_current'] * 1e6:.2f} |")
    return "\n".join(lines)


def steps(result, tables, corners):
    lines = ["| corner | step (%) | " + " | ".join(f"{name} (%)" for name in STEP_PARTS) + " | rest (%) |",
             "|" + " --- |" * (len(STEP_PARTS) + 3)]
    for corner in corners:
        split = biasgen.supply_split(result, tables, corner, STEP_PARTS)
        lines.append(f"| {corner.name} | {percent(split['total'])} | "
                     + " | ".join(percent(split[name]) for name in STEP_PARTS) + f" | {percent(split['rest'])} |")
    return "\n".join(lines)


def levels(result, tables, corners):
    lines = ["| corner | res | IOUT low (uA) | nominal (uA) | high (uA) | low / high |", "|" + " --- |" * 6]
    found = {}
    for corner in corners:
        found[corner.name] = biasgen.resistor_levels(result, tables, corner)
        values = found[corner.name]
        lines.append(f"| {corner.name} | {corner.res} | {values['low'] * 1e6:.3f} | {values['nominal'] * 1e6:.3f} | "
                     f"{values['high'] * 1e6:.3f} | {values['low'] / values['high']:.3f} |")
    locked = [found[corner.name][corner.res] for corner in corners]
    nominal = [found[corner.name]["nominal"] for corner in corners]
    lines.append("")
    lines.append(f"Over the corners at their own res levels IOUT spans {max(locked) / min(locked):.3f} times; with every "
                 f"resistor at nominal it spans {max(nominal) / min(nominal):.3f} times.")
    return "\n".join(lines)


def crossings(result, folder):
    """IOUT, the supply, the injector's leakage and settle_us of the shortest and longest ramp, in ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    view = folder / "biasgen.spice"
    view.write_text(netlist.block_subckt(result.topology, result.devices, None, "benches/biasgen_study.py", None,
                                         result.design.resistors))
    jobs = [(corner, deck, params) for corner in CROSSINGS
            for deck, params in (("benches/biasgen_dc.cir", {}), ("benches/biasgen_injector.cir", {}),
                                 ("benches/biasgen_startup.cir", {"ramp": 1e-6}),
                                 ("benches/biasgen_startup.cir", {"ramp": 1e-3}))]

    def run(job):
        corner, deck, params = job
        where = folder / f"{corner.name}-{Path(deck).stem}-{params.get('ramp', 0):g}"
        return job, bench.run(deck, corner, [view], where, params=params)

    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        found = {(corner.name, deck, params.get("ramp")): figures for (corner, deck, params), figures in pool.map(run, jobs)}
    lines = ["| crossing | process | temp (C) | vdd (V) | res | IOUT (uA) | supply (uA) | SU (nA) | settle_us, 1 us | 1 ms |",
             "|" + " --- |" * 10]
    for corner in CROSSINGS:
        dc = found[corner.name, "benches/biasgen_dc.cir", None]
        leak = found[corner.name, "benches/biasgen_injector.cir", None]["su_na"]
        settle = [found[corner.name, "benches/biasgen_startup.cir", ramp].get("settle_us") for ramp in (1e-6, 1e-3)]
        shown = [f"{value:.2f}" if value is not None else "none (not started)" for value in settle]
        lines.append(f"| {corner.name} | {corner.process} | {corner.temp:g} | {corner.vdd:g} | {corner.res} | "
                     f"{dc['iref_ua']:.3f} | {dc['idd_ua']:.2f} | {leak:.2f} | {shown[0]} | {shown[1]} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", nargs="?", default="designs/biasgen/biasgen.toml")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--crossings", help="run folder for the crossing corners in ngspice; left out when not given")
    arguments = parser.parse_args()
    corners = corner_list.read_corners()
    result = biasgen.size(arguments.design, arguments.tables, corners)
    tables = cdu.load_tables(corners, arguments.tables)
    print(f"## {arguments.design}\n\n### Mismatch by group\n\n{shares(result)}\n")
    print(f"### Supply step, {biasgen.SUPPLIES[0]:g} to {biasgen.SUPPLIES[1]:g} V\n\n{steps(result, tables, corners)}\n")
    print(f"### Resistor levels\n\n{levels(result, tables, corners)}")
    if arguments.crossings:
        print(f"\n### Crossings\n\n{crossings(result, arguments.crossings)}")


if __name__ == "__main__":
    main()
