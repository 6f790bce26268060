"""Table lookups against one direct ngspice operating point, timed in one run."""

import argparse
import tempfile
import time
from pathlib import Path

import numpy as np

from hunt.gmid import corners, spice, table

ROOT = Path(__file__).parents[1]
DECK = ROOT / "tests" / "cases" / "op_point.cir"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--lookups", type=int, default=2000)
    arguments = parser.parse_args()
    corner = corners.read_corners(sorted(ROOT.glob("signoff/*.limits.toml")))[0]

    # FIRST LOAD
    start = time.perf_counter()
    found = table.load(corner.name, "nfet_01v8_lvt", arguments.tables)
    load_seconds = time.perf_counter() - start

    # SINGLE LOOKUPS
    generator = np.random.default_rng(1)
    points = np.column_stack([generator.uniform(0.35, 8.0, arguments.lookups), generator.uniform(0.3, 1.2, arguments.lookups),
                              generator.uniform(0.05, 1.2, arguments.lookups), generator.uniform(-0.4, 0.9, arguments.lookups)])
    start = time.perf_counter()
    for l, vgs, vds, vsb in points:
        found.lookup("id", l, vgs, vds, vsb)
        found.lookup("gm", l, vgs, vds, vsb)
    single = (time.perf_counter() - start) / arguments.lookups

    # ONE CALL OVER EVERY POINT
    start = time.perf_counter()
    found.lookup("id", points[:, 0], points[:, 1], points[:, 2], points[:, 3])
    found.lookup("gm", points[:, 0], points[:, 1], points[:, 2], points[:, 3])
    vectorised = (time.perf_counter() - start) / arguments.lookups

    # DIRECT OPERATING POINT
    deck = DECK.read_text().format(library=spice.library_line(corner.process), temp=f"{corner.temp:g}", l=1.15, vgs_n=0.655,
                                   vds=0.515, vb_n=-0.25, vg_p=-0.755, vd_p=-0.515, vb_p=0.25)
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        spice.run(deck, folder, "op")
        direct = time.perf_counter() - start

    print(f"corner {corner.name}, {arguments.lookups} points of id and gm")
    print(f"table load: {load_seconds:.3f} s")
    print(f"lookup of id and gm, one point a call: {1e6 * single:.0f} us")
    print(f"lookup of id and gm, all points in one call: {1e6 * vectorised:.1f} us a point")
    print(f"ngspice operating point of two devices, process included: {direct:.2f} s")
    print(f"ratio, one ngspice operating point to one lookup of id and gm: {direct / single:.0f}")
    print(f"ratio, one ngspice operating point to one point of a vectorised lookup: {direct / vectorised:.0f}")


if __name__ == "__main__":
    main()
