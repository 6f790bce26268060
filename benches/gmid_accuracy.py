"""Table lookups against direct ngspice operating points, at random points off the grid and along L."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hunt import kit
from hunt.gmid import corners, spice, table

ROOT = Path(__file__).parents[1]
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")


def random_points(count, seed):
    generator = np.random.default_rng(seed)
    lengths = np.exp(generator.uniform(np.log(0.35), np.log(8.0), count))
    return np.column_stack([np.round(lengths, 4), generator.uniform(0.3, 1.2, count), generator.uniform(0.05, 1.2, count),
                            generator.uniform(-0.4, 0.9, count)])


def dense_points():
    lengths = np.unique(np.round(np.concatenate([np.arange(0.35, 1.2, 0.01), np.arange(1.2, 2.6, 0.02),
                                                 np.arange(2.6, 8.001, 0.05)]), 3))
    biases = [(0.45, 0.6, 0.0), (0.6, 0.6, 0.3), (0.8, 0.3, -0.2), (0.55, 0.9, 0.6), (1.0, 0.6, 0.0), (0.7, 1.2, 0.0)]
    return np.array([(length, *bias) for bias in biases for length in lengths])


def simulate(corner, device, points, folder):
    """Channel current, gm and vth of one instance a point, in one operating point."""
    model = kit.DEVICES[device].model
    sign = kit.DEVICES[device].sign
    lines = [f"* {device} at {corner.name}, {len(points)} points", spice.library_line(corner.process), f".temp {corner.temp:g}"]
    prints = []
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {sign * vgs:.6f}", f"vd{index} d{index} 0 {sign * vds:.6f}",
                  f"vb{index} b{index} 0 {-sign * vsb:.6f}", f"x{index} d{index} g{index} 0 b{index} {model} w=4 l={length:g} nf=2"]
        prints.append(f"print @m.x{index}.m{model}[id] @m.x{index}.m{model}[gm] @m.x{index}.m{model}[vth]")
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", Path(folder) / f"{corner.name}-{device}", "op")
    values = spice.printed(log)
    return np.array([[values[f"@m.x{index}.m{model}[{name}]".lower()] for name in ("id", "gm", "vth")]
                     for index in range(len(points))])


def errors(corner, device, points, simulated, tables):
    found = table.load(corner.name, device, tables)
    l, vgs, vds, vsb = points.T
    looked_up = np.column_stack([found.lookup(name, l, vgs, vds, vsb) for name in ("id", "gm", "vth")])
    return np.column_stack([100 * (looked_up[:, 0] / simulated[:, 0] - 1), 100 * (looked_up[:, 1] / simulated[:, 1] - 1),
                            1e3 * (looked_up[:, 2] - simulated[:, 2])])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "gmid_accuracy"))
    parser.add_argument("--points", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    found_corners = corners.read_corners(sorted(ROOT.glob("signoff/*.limits.toml")))
    cases = [(corner, device) for corner in found_corners for device in DEVICES]

    for title, points in (("random points off the grid", random_points(arguments.points, 3)), ("dense L at six biases", dense_points())):
        def run(case):
            corner, device = case
            simulated = simulate(corner, device, points, Path(arguments.runs) / title.split()[0])
            return errors(corner, device, points, simulated, arguments.tables), simulated

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(run, cases))
        print(f"{title}: {len(points)} points per device and corner")
        print("corner   device          worst id %  worst gm %  worst vth mV  within 1%/1%/2 mV")
        for (corner, device), (error, simulated) in zip(cases, results):
            # Below 1 nA the channel current is of the order of the solver's gmin currents.
            used = simulated[:, 0] > 1e-9
            worst = np.abs(error[used]).max(axis=0)
            within = np.mean((np.abs(error[used, 0]) <= 1) & (np.abs(error[used, 1]) <= 1) & (np.abs(error[used, 2]) <= 2))
            print(f"{corner.name:8} {device:15} {worst[0]:10.2f} {worst[1]:11.2f} {worst[2]:13.2f}  {100 * within:6.1f}% of {used.sum()}")


if __name__ == "__main__":
    main()
