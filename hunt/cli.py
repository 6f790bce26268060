"""Command line of HUNT."""

import argparse
import sys
from pathlib import Path

from hunt.kit import HuntError
from hunt.compiler import group as groups
from hunt.compiler import measure, samples, tiler
from hunt import netlist

GENERATOR = "hunt netlist"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _area_line(name, figures):
    return (f"{name}: active gate {figures.active_um2:.1f} um2, dummy gate {figures.dummy_um2:.1f} um2, "
            f"cell {figures.cell_um2:.1f} um2, {100 * figures.active_share:.1f}% active")


def layout(arguments):
    group = groups.load(arguments.group)
    array = tiler.build(group)
    tiler.write(array, Path(arguments.output))
    print(f"{arguments.output}: {group.name}, {len(array.units)} units, {len(array.dummies)} dummies")
    print(_area_line(group.name, measure.gate_area(arguments.output)))


def make_netlist(arguments):
    group = groups.load(arguments.group)
    text = netlist.array_subckt(group, f"{GENERATOR} {arguments.group}")
    _write(arguments.output, text)
    print(f"{arguments.output}: {group.name}")


def area(arguments):
    for path in arguments.gds:
        print(_area_line(path, measure.gate_area(path)))


def make_samples(arguments):
    for path in samples.write_library(arguments.library, Path(arguments.output)):
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hunt", description="Sizing and layout of current-mode blocks on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, what in (("layout", layout, "GDS"), ("netlist", make_netlist, "SPICE subcircuit")):
        command = commands.add_parser(name, help=f"write the {what} of a group description")
        command.add_argument("group", help="group description (TOML)")
        command.add_argument("-o", "--output", required=True)
        command.set_defaults(action=action)
    command = commands.add_parser("area", help="drawn gate area of tiled arrays against their cell area")
    command.add_argument("gds", nargs="+")
    command.set_defaults(action=area)
    command = commands.add_parser("samples", help="write the test-cell library, one GDS a cell")
    command.add_argument("library", help="library description (TOML)")
    command.add_argument("-o", "--output", required=True, help="folder for the GDS files")
    command.set_defaults(action=make_samples)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except HuntError as error:
        print(f"hunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
