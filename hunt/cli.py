"""Command line of HUNT."""

import argparse
import re
import sys
from pathlib import Path

from hunt.kit import HuntError
from hunt.compiler import group as groups
from hunt.compiler import measure, samples, tiler
from hunt import netlist

GENERATOR = "hunt netlist"
WIRES_DECK = "benches/biasgen_dc.cir"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _area_line(name, figures):
    return (f"{name}: active gate {figures.active_um2:.1f} um2, dummy gate {figures.dummy_um2:.1f} um2, "
            f"cell {figures.cell_um2:.1f} um2, {100 * figures.active_share:.1f}% active")


def _is_block(path):
    """A block description places parts; a group description lists devices. A garbled file is judged by its text,
    so that its loader names what it is."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the group or block description ({error.strerror})") from None
    return re.search(r"^\s*\[\[\s*part\b", text, re.MULTILINE) is not None


def _block_layout_path(name):
    path = Path("designs") / name / "layout.toml"
    if not path.is_file():
        raise HuntError(f"block '{name}' has no placement file {path}")
    return path


def layout(arguments):
    sized = not arguments.group.endswith(".toml")
    if sized or _is_block(arguments.group):
        from hunt.compiler import block as blocks
        if sized:
            source = _block_layout_path(arguments.group)
            size = arguments.size or f"build/size/{arguments.group}.json"
        else:
            source, size = arguments.group, arguments.size
        block = blocks.load(source, size=size)
        path = blocks.write(blocks.build(block), Path(arguments.output))
        units = sum(device.units for spec in block.parts if spec.kind != "resistor" for device in spec.value.devices)
        print(f"{path}: {block.name}, {len(block.parts)} parts, {units} units, {len(block.nets)} nets")
        return
    group = groups.load(arguments.group)
    array = tiler.build(group)
    tiler.write(array, Path(arguments.output))
    print(f"{arguments.output}: {group.name}, {len(array.units)} units, {len(array.dummies)} dummies")
    print(_area_line(group.name, measure.gate_area(arguments.output)))


def make_netlist(arguments):
    if not arguments.group.endswith(".toml"):
        return block_netlist(arguments)
    if _is_block(arguments.group):
        from hunt.compiler import block as blocks
        block = blocks.load(arguments.group)
        _write(arguments.output, netlist.block_file_subckt(block, f"{GENERATOR} {arguments.group}"))
        print(f"{arguments.output}: {block.name}")
        return
    group = groups.load(arguments.group)
    text = netlist.array_subckt(group, f"{GENERATOR} {arguments.group}")
    _write(arguments.output, text)
    print(f"{arguments.output}: {group.name}")


def _design_path(block):
    path = Path("designs") / block / f"{block}.toml"
    if not path.is_file():
        raise HuntError(f"unknown block '{block}': no design file {path}")
    return path


def _sizer(block):
    from hunt.sizer import biasgen, buffer, cdu
    sizers = {"cdu": cdu, "buffer": buffer, "biasgen": biasgen}
    if block not in sizers:
        raise HuntError(f"the sizer knows the blocks {', '.join(sizers)}, not '{block}'")
    return sizers[block]


def size(arguments):
    from hunt.sizer import cdu, pending
    sizer = _sizer(arguments.block)
    output = arguments.output or f"build/size/{arguments.block}.json"
    result = sizer.size(_design_path(arguments.block), Path(arguments.tables))
    cdu.write(result, output)
    print(cdu.summary(result))
    if hasattr(sizer, "describe"):
        print(sizer.describe(result))
    if getattr(result, "window", None):
        from hunt.sizer import window
        for name in ("corners", "mismatch"):
            print(f"bias window, {name}:\n{window.report(window.Result(**result.window[name]))}")
    print(f"{output}: {'sized' if not result.misses else 'NOT sized, ' + str(len(result.misses)) + ' misses'}")
    if result.misses:
        if not arguments.pending:
            raise HuntError(f"{arguments.block} misses {len(result.misses)} targets, so it is not sized")
        pending.check(result, arguments.pending)
        print(f"every miss stands in {arguments.pending}")


def block_netlist(arguments):
    from hunt.sizer import cdu
    output = arguments.output
    devices, topology, design, sized = cdu.read_size(Path(arguments.size or f"build/size/{arguments.group}.json"))
    probes = _sizer(topology.name).PROBED if arguments.probe else None
    text = netlist.block_subckt(topology, devices, design.cc_um, f"{GENERATOR} {arguments.group}", probes,
                                design.resistors)
    if not sized:
        first, rest = text.split("\n", 1)
        text = (f"{first}\n* NOT SIZED: this design misses targets at some corners, each listed in signoff/pending "
                f"as hunt:size:{arguments.group}:*\n{rest}")
    _write(output, text)
    print(f"{output}: {topology.name}, {sum(device.units for device in devices.values())} units")


def area(arguments):
    for path in arguments.gds:
        print(_area_line(path, measure.gate_area(path)))


def make_samples(arguments):
    for path in samples.write_library(arguments.library, Path(arguments.output)):
        print(path)


def pictures(arguments):
    from hunt.compiler import picture
    names = {}
    for path in arguments.gds:
        layout, top = picture.top_cell(path)   # the cell dies with its layout, so both are held
        name = top.name
        if name in names:
            raise HuntError(f"{names[name]} and {path} both hold the cell {name}, so one picture would overwrite the other")
        names[name] = path
    for name, path in names.items():
        png, width, height = picture.draw(path, Path(arguments.output) / f"{name}.png")
        print(f"{png}: {width:.3f} x {height:.3f} um")


def tables(arguments):
    from hunt.gmid import build
    build.build(Path(arguments.output), arguments.limits or None, arguments.jobs)


def refit(arguments):
    from hunt.gmid import build
    build.refit(Path(arguments.output), arguments.limits or None)


def lookup(arguments):
    from hunt.gmid import table
    found = table.load(arguments.corner, arguments.device, Path(arguments.tables))
    if arguments.gm_id is None:
        if arguments.vgs is None:
            raise HuntError("give --vgs, or --gm-id to look up at the VGS of that gm/ID")
        vgs = arguments.vgs
    else:
        vgs = found.vgs_at(arguments.gm_id, arguments.l, arguments.vds, arguments.vsb)
    print(f"{found.device} at {found.corner}, L = {arguments.l:g} um, VGS = {vgs:.4f} V, VDS = {arguments.vds:g} V, "
          f"VSB = {arguments.vsb:g} V, W = {found.width_um:g} um")
    for name in arguments.quantity:
        print(f"{name} = {found.lookup(name, arguments.l, vgs, arguments.vds, arguments.vsb):.6g}")


def plots(arguments):
    from hunt.gmid import plots as charts
    for path in charts.plot(arguments.output, arguments.tables):
        print(f"{path}: {path.stat().st_size / 1000:.0f} kB")


def montecarlo(arguments):
    from hunt import bench
    from hunt.sizer import biasgen
    from hunt.sizer import design as designs
    if arguments.block != "biasgen":
        raise HuntError(f"the Monte Carlo runs know the block biasgen, not '{arguments.block}'")
    drop = designs.load(_design_path(arguments.block)).output_drop
    corners = [bench.corner_by_name(name) for name in arguments.corners or biasgen.MONTE_CARLO_CORNERS]
    made_on, found = biasgen.monte_carlo(arguments.netlist, corners, arguments.samples,
                                         Path("build/montecarlo/biasgen"), drop)
    if biasgen.netlist_hash(arguments.netlist) != made_on:
        raise HuntError(f"{arguments.netlist} changed during the runs, so {arguments.output} is not written")
    _write(arguments.output, biasgen.monte_carlo_text(arguments.netlist, made_on, found, arguments.samples, drop))
    summary = biasgen.monte_carlo_summary(biasgen.read_monte_carlo(arguments.output, arguments.netlist))
    for name, figures in summary.items():
        print(f"{name}: IOUT mean {figures['mean'] * 1e6:.4g} uA, sigma {figures['sigma'] * 1e6:.4g} uA, "
              f"sigma / mean {100 * figures['spread']:.2f}%")
    print(f"{arguments.output}: {arguments.samples} samples at each of {len(corners)} corners")


def _generator_output(arguments, what):
    """The output path of a run that knows the generator only, with any file of an earlier run removed, so that a
    refused run leaves nothing behind."""
    from hunt import compare as comparison
    if arguments.block != comparison.BLOCK:
        raise HuntError(f"{what} knows the block {comparison.BLOCK}, not '{arguments.block}'")
    output = Path(arguments.output)
    output.unlink(missing_ok=True)
    return output


def compare(arguments):
    from hunt import compare as comparison
    output = _generator_output(arguments, "the comparison")
    result = comparison.compare(arguments.report, arguments.extracted, arguments.schematic, arguments.wires)
    pending = comparison.read_pending(arguments.pending)
    text = comparison.markdown(result)
    _write(output, text)
    print(text, end="")
    comparison.judge(result, pending, arguments.pending)
    missed = [limit for limit in result.limits if not limit.met]
    print(f"{output}: {'every miss stands in ' + arguments.pending if missed else 'every limit met'}")


def wires(arguments):
    """The dc bench at one corner on a netlist extracted with wire and contact resistance, in the values file's form."""
    from hunt import bench, compare as comparison
    output = _generator_output(arguments, "the wire-resistance run")
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise HuntError(f"no netlist {netlist}: 'signoff extract signoff/biasgen_wires.toml biasgen' writes it")
    corner = bench.corner_by_name(comparison.IOUT_CORNER)
    figures = bench.run(WIRES_DECK, corner, [netlist], arguments.folder, expect=("iref_ua", "idd_ua"))
    rows = [comparison.HEADER, ["iref", corner.name, f"{figures['iref_ua']:.6g}", "uA", "layout"],
            ["supply_current", corner.name, f"{figures['idd_ua']:.6g}", "uA", "layout"]]
    _write(output, "".join(",".join(row) + "\n" for row in rows))
    print(f"{output}: IOUT {figures['iref_ua']:.4f} uA, supply {figures['idd_ua']:.3f} uA at {corner.name} "
          f"on {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hunt", description="Sizing and layout of current-mode blocks on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, what in (("layout", layout, "GDS"), ("netlist", make_netlist, "SPICE subcircuit")):
        command = commands.add_parser(name, help=f"write the {what} of a group description, or of a sized block")
        command.add_argument("group", help="group description (TOML), or a block name such as cdu")
        command.add_argument("-o", "--output", required=True)
        command.add_argument("--size", help="size file of the block (default: build/size/BLOCK.json)")
        if name == "netlist":
            command.add_argument("--probe", action="store_true",
                                 help="break the block's loops for a loop-gain bench (the cdu's FVF loops, the buffer's W loop)")
        command.set_defaults(action=action)
    command = commands.add_parser("size", help="size a block at every corner from the gm/ID tables")
    command.add_argument("block", help="block name, with its design file in designs/BLOCK/BLOCK.toml")
    command.add_argument("-o", "--output", help="size file (default: build/size/BLOCK.json)")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--pending", help="open-items list in which every missed target must stand")
    command.set_defaults(action=size)
    command = commands.add_parser("area", help="drawn gate area of tiled arrays against their cell area")
    command.add_argument("gds", nargs="+")
    command.set_defaults(action=area)
    command = commands.add_parser("samples", help="write the test-cell library, one GDS a cell")
    command.add_argument("library", help="library description (TOML)")
    command.add_argument("-o", "--output", required=True, help="folder for the GDS files")
    command.set_defaults(action=make_samples)
    command = commands.add_parser("picture", help="draw the top cell of each GDS into FOLDER/CELL.png in the kit's layer colours")
    command.add_argument("gds", nargs="+")
    command.add_argument("-o", "--output", required=True, help="folder for the PNG files")
    command.set_defaults(action=pictures)
    command = commands.add_parser("tables", help="sweep the gm/ID tables and fit the mismatch, every corner of the limits files")
    command.add_argument("-o", "--output", default="build/gmid")
    command.add_argument("--limits", nargs="*", help="limits files whose corners are swept (default: signoff/*.limits.toml)")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    command.set_defaults(action=tables)
    command = commands.add_parser("mismatch", help="fit the mismatch again into built tables, keeping their sweeps")
    command.add_argument("-o", "--output", default="build/gmid")
    command.add_argument("--limits", nargs="*", help="limits files that name the typical corner (default: signoff/*.limits.toml)")
    command.set_defaults(action=refit)
    command = commands.add_parser("lookup", help="look up the gm/ID tables at one point")
    command.add_argument("corner")
    command.add_argument("device")
    command.add_argument("quantity", nargs="+", help="id, gm, gds, gmb, vth, cgg, cgs, cgd, cdd, ft, or a ratio such as gm/id or id/w")
    command.add_argument("--l", type=float, required=True, help="length in um")
    command.add_argument("--vgs", type=float)
    command.add_argument("--gm-id", type=float, help="gm/ID in 1/V, in place of --vgs")
    command.add_argument("--vds", type=float, required=True)
    command.add_argument("--vsb", type=float, default=0.0)
    command.add_argument("--tables", default="build/gmid")
    command.set_defaults(action=lookup)
    command = commands.add_parser("plots", help="gm/ID charts of every corner, one PNG a device (needs matplotlib)")
    command.add_argument("-o", "--output", required=True, help="folder for the PNG files")
    command.add_argument("--tables", default="build/gmid")
    command.set_defaults(action=plots)
    command = commands.add_parser("montecarlo", help="IOUT of the bias generator over mismatch draws at several corners")
    command.add_argument("block", help="block name; only biasgen")
    command.add_argument("-o", "--output", required=True, help="results file")
    command.add_argument("--samples", type=int, default=200, help="draws a corner (default: 200)")
    command.add_argument("--corners", nargs="+", help="corners of the limits files (default: tt ss_cold sf_cold ff_hot)")
    command.add_argument("--netlist", default="netlists/biasgen.spice")
    command.set_defaults(action=montecarlo)
    command = commands.add_parser("compare", help="a block's extracted figures against its schematic's, with their limits")
    command.add_argument("block", help="block name; only biasgen")
    command.add_argument("--report", default="build/signoff/biasgen/report.json", help="report of the extracted run")
    command.add_argument("--extracted", default="build/signoff/biasgen/spec/values.csv")
    command.add_argument("--schematic", default="build/signoff/biasgen.sim.dc+startup/spec/values.csv")
    command.add_argument("--pending", default="signoff/pending", help="open-items list in which every miss must stand")
    command.add_argument("--wires", default="build/compare/biasgen_wires.csv",
                         help="IOUT at tt with wire and contact resistance, from 'hunt wires'")
    command.add_argument("-o", "--output", default="build/compare/biasgen.md")
    command.set_defaults(action=compare)
    command = commands.add_parser("wires", help="the generator's dc bench at tt on its netlist extracted with wire "
                                                "and contact resistance")
    command.add_argument("block", help="block name; only biasgen")
    command.add_argument("--netlist", default="build/extracted/biasgen.spice")
    command.add_argument("--folder", default="build/compare/wires", help="run folder")
    command.add_argument("-o", "--output", default="build/compare/biasgen_wires.csv")
    command.set_defaults(action=wires)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except HuntError as error:
        print(f"hunt: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
