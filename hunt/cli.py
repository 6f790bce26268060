"""Command line of HUNT."""

import argparse
import sys
from pathlib import Path

from hunt.kit import HuntError
from hunt.compiler import group as groups
from hunt.compiler import tiler
from hunt import netlist

GENERATOR = "hunt netlist"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def layout(arguments):
    group = groups.load(arguments.group)
    array = tiler.build(group)
    tiler.write(array, Path(arguments.output))
    print(f"{arguments.output}: {group.name}, {len(array.units)} units, {len(array.dummies)} dummies")


def make_netlist(arguments):
    group = groups.load(arguments.group)
    text = netlist.array_subckt(group, f"{GENERATOR} {arguments.group}")
    _write(arguments.output, text)
    print(f"{arguments.output}: {group.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hunt", description="Sizing and layout of current-mode blocks on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, what in (("layout", layout, "GDS"), ("netlist", make_netlist, "SPICE subcircuit")):
        command = commands.add_parser(name, help=f"write the {what} of a group description")
        command.add_argument("group", help="group description (TOML)")
        command.add_argument("-o", "--output", required=True)
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except HuntError as error:
        print(f"hunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
