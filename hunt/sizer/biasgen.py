"""Sizing the bias generator at every corner from the gm/ID tables."""

import math
import re
from pathlib import Path

import numpy as np

from hunt.gmid import spice, table
from hunt.gmid import corners as corner_list
from hunt.kit import HuntError
from hunt.sizer import cdu
from hunt.sizer.cdu import Check, Result
from hunt.sizer.circuit import Circuit

PROBED = {}                                      # no loop of the generator is broken for a bench
CORE = ("M1", "M2")                              # the pair, the second one K times wider and over the resistor
DEAD = {"ng": "vss", "pg": "vdd"}                # the zero-current state: the nfet gates at VSS, the pfet gates at VDD
TNOM = 27.0                                      # C; ngspice ignores the kit's tref = 30 on its resistor models
BOLTZMANN_Q = 8.617333e-5                        # V per kelvin


# KIT RESISTORS
def _parameter(path, name):
    """A .param of the kit's combined library, with its corner shift applied (corner_factor is 1 in every section)."""
    try:
        text = path.read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the kit's parameters ({error.strerror})") from None
    shifted = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\}}", text)
    if shifted:
        return float(shifted.group(1)) + float(shifted.group(2))
    plain = re.search(rf"(?:\.param|\+)\s+{name}\s*=\s*([-+\d.eE]+)(u?)\b", text)
    if not plain:
        raise HuntError(f"{path}: no parameter {name}")
    return float(plain.group(1)) * (1e-6 if plain.group(2) else 1.0)


def nd_ohms(w_um, l_um, corner):
    """The n-diffusion resistor of W by L um at CORNER, as ngspice evaluates the kit's model.

    The width grows by the active-area bias of the corner's FET section (sw_activecd, both edges) and by nfom_dw;
    the sheet resistance is that of the corner's res level."""
    combined = spice.kit_root() / spice.LIBRARY.parent / "continuous"
    sheet = _parameter(spice.passive_parameters("res", corner.res), "sw_rdn")
    bias = _parameter(combined / f"parameters_fet_{corner.process}.spice", "sw_activecd")
    models = combined / "models_resistors.spice"
    growth = _parameter(models, "nfom_dw")
    tc1, tc2 = _parameter(models, "tc1rsn"), _parameter(models, "tc2rsn")
    width = w_um * 1e-6 + 2 * bias + growth
    if width <= 0:
        raise HuntError(f"a {w_um:g} um n-diffusion resistor has no width left at {corner.name}")
    rise = corner.temp - TNOM
    return sheet * l_um * 1e-6 / width * (1 + tc1 * rise + tc2 * rise * rise)


def resistors_at(design, topology, corner):
    """(name, first node, second node, ohms) of every resistor of the topology at CORNER."""
    found = []
    for element in topology.elements:
        if not element.is_resistor:
            continue
        sizes = design.resistors.get(element.name.lower())
        if sizes is None:
            raise HuntError(f"{design.path}: no [resistors.{element.name.lower()}] for {element.name} of {topology.path}")
        found.append((element.name, element.nodes[0], element.nodes[1], nd_ohms(sizes["w"], sizes["l"], corner)))
    return found


# CIRCUIT AT ONE CORNER
def circuit(devices, design, topology, tables, corner, held=None):
    transistors, _ = cdu.elements_at(devices, topology, tables, corner, 0.0)
    top, bottom = corner.vdd / 2, -corner.vdd / 2
    fixed = {"vdd": top, "vss": bottom, "iout": top - design.output_drop}
    for node, level in (held or {}).items():
        fixed[node] = level
    return Circuit(transistors, [], fixed, [], resistors_at(design, topology, corner))


def guess(corner):
    """The conducting point, roughly, so that Newton starts beside it and not at zero current."""
    top, bottom = corner.vdd / 2, -corner.vdd / 2
    return {"ng": bottom + 0.45, "pg": top - 0.7, "rs": bottom + 0.08, "s": top - 0.05,
            "s1": bottom + 0.3, "s2": bottom + 0.2, "s3": bottom + 0.1}


def output_current(built):
    """Current sunk from the held output node, in amperes."""
    return -built.current_into("iout")


def ratio(result):
    """K, the wide device's width over the diode's."""
    first, second = (result.devices[name] for name in CORE)
    if first.l != second.l:
        raise HuntError(f"{first.name} and {second.name} differ in length, so K is not a width ratio")
    return second.width_um / first.width_um


def slope_factor(found, l, vds, temp):
    """The subthreshold slope factor n = 1 / (UT x the highest gm/ID), from the table below the operating point."""
    thermal = BOLTZMANN_Q * (temp + 273.15)
    grid = found.axes["vgs"]
    ratios = found.lookup("gm/id", np.full(len(grid) - 2, l), grid[1:-1], np.full(len(grid) - 2, vds),
                          np.zeros(len(grid) - 2))
    return 1 / (thermal * float(np.max(ratios)))


def ptat_estimate(slope, ohms, temp, k):
    """n UT ln(K) / R, the beta multiplier's current in weak inversion."""
    return slope * BOLTZMANN_Q * (temp + 273.15) * math.log(k) / ohms


# SIZING
def size(design_path, tables_root=table.ROOT, corners=None):
    design, topology = cdu.block_of(design_path, "biasgen", "a bias generator")
    for name in CORE:
        topology.element(name)
    nodes = {node for element in topology.elements for node in element.nodes}
    absent = sorted(set(DEAD) - nodes)
    if absent:
        raise HuntError(f"{topology.path}: no node {', '.join(absent)}, so the dead core cannot be held for the start-up")
    if not any(element.is_resistor for element in topology.elements):
        raise HuntError(f"{topology.path}: a beta multiplier needs its resistor")
    unused = sorted(set(design.resistors) - {element.name.lower() for element in topology.elements if element.is_resistor})
    if unused:
        raise HuntError(f"{design.path}: resistor {', '.join(unused)} is not in {topology.path}")
    roles = cdu._roles_of(design, topology)
    if not any(design.roles[role].off for role in roles.values()):
        raise HuntError(f"{design.path}: no role is marked off, so the start-up injector is not known")
    corners = corners or corner_list.read_corners()
    tables = cdu.load_tables(corners, tables_root)
    units = cdu._units(design, topology, roles, tables)
    devices = cdu.devices_of(design, topology, roles, units)
    result = Result(design, topology, devices, {}, dict(units), {})
    for corner in corners:
        _analyse(result, tables, corner)
    return result


def _analyse(result, tables, corner):
    design, topology, budget = result.design, result.topology, result.design.budget
    analysis = {"corner": corner.name, "ibias": None, "devices": {}, "checks": []}

    def check(figure, value, limit, margin):
        result.checks.append(Check(corner.name, None, figure, value, limit, margin))
        analysis["checks"].append({"figure": figure, "value": value, "limit": limit, "margin": margin})

    built = circuit(result.devices, design, topology, tables, corner)
    try:
        built.solve(guess=guess(corner))
    except HuntError as error:
        raise HuntError(f"{corner.name}: {error}") from None
    iout = output_current(built)
    if iout < budget["iout_low"] / 10:
        raise HuntError(f"{corner.name}: the operating point found is the zero-current state ({iout * 1e9:.3g} nA out)")
    resistors = {name: ohms for name, *_, ohms in built.resistors}
    source = result.devices[CORE[1]].element.nodes[2]
    degeneration = [entry for entry in built.resistors if source in entry[1:3]]
    if len(degeneration) != 1:
        raise HuntError(f"{topology.path}: {CORE[1]}'s source must meet exactly one resistor")
    _, first, second, ohms = degeneration[0]
    core = abs(built.voltages[first] - built.voltages[second]) / ohms
    diode = result.devices[CORE[0]]
    slope = slope_factor(tables[corner.name][diode.element.model.removeprefix("sky130_fd_pr__")], diode.l,
                         built.points[CORE[0]].vds, corner.temp)
    estimate = ptat_estimate(slope, ohms, corner.temp, ratio(result))
    transistors = {transistor.name: transistor for transistor in built.transistors}
    off = [device.name for device in result.devices.values() if design.roles[device.role].off]
    figures = {"iout": iout, "supply_current": -built.current_into("vdd"), "core_current": core,
               "ptat_estimate": estimate, "slope_factor": slope, "k": ratio(result),
               "off_current": sum(built.points[device].id for device in off)}
    figures.update({f"{name.lower()}_ohms": value for name, value in resistors.items()})

    # the start-up's current into the dead core
    rails = {"vss": -corner.vdd / 2, "vdd": corner.vdd / 2}
    dead = circuit(result.devices, design, topology, tables, corner, {node: rails[rail] for node, rail in DEAD.items()})
    dead.solve(guess=guess(corner))
    figures["startup_current"] = sum(dead.points[device].id for device in off)

    check("iout low", iout, budget["iout_low"], iout - budget["iout_low"])
    check("iout high", iout, budget["iout_high"], budget["iout_high"] - iout)
    check("supply_current", figures["supply_current"], budget["supply_current"],
          budget["supply_current"] - figures["supply_current"])
    check("off_current", figures["off_current"], budget["off_current"], budget["off_current"] - figures["off_current"])
    check("startup_current", figures["startup_current"], budget["startup_current"],
          figures["startup_current"] - budget["startup_current"])
    for name, point in built.points.items():
        device = result.devices[name]
        role = design.roles[device.role]
        analysis["devices"][name] = {"vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "id": point.id,
                                     "gm_id": point.gm_id, "vdsat": point.vdsat, "density": point.id / device.width_um}
        drain, gate = device.element.nodes[:2]
        if role.saturated and not role.off and drain != gate:
            check(f"saturation {name}", point.vds, point.vdsat + budget["saturation_margin"],
                  point.vds - point.vdsat - budget["saturation_margin"])
        if transistors[name].sign < 0 and not role.off:
            density = point.id / device.width_um * 1e6
            check(f"on_density {name}", density, budget["on_density"], density - budget["on_density"])
    analysis["figures"] = figures
    analysis["voltages"] = built.voltages
    result.analyses.append(analysis)


# BENCHES
BENCHES = {"dc": ("benches/biasgen_dc.cir", False), "startup": ("benches/biasgen_startup.cir", False)}


def values_of(extra):
    return "-".join(f"{key}{value:g}" for key, value in extra.items()) or "plain"


def measure(result, jobs, folder, generator):
    """The generator's own benches on RESULT's netlist, each job ((corner, None), bench, params), as cdu.measure
    runs them; tags carry the parameters' values."""
    return cdu.measure(result, jobs, folder, generator, BENCHES, PROBED, values_of)


# MISMATCH
MISMATCH_DECK = Path("benches/biasgen_mismatch.cir")
BATCH = 10           # copies a run


def mismatch_deck(netlist_path, corner, seed, copies, drop, template=MISMATCH_DECK):
    """A deck of COPIES of the generator on the corner's mismatch models, printing iout_K of each in amperes."""
    lines = [f'.include "{Path(netlist_path).resolve()}"']
    prints = []
    for copy in range(copies):
        lines += [f"x{copy} vdd vss out{copy} biasgen", f"vout{copy} vdd out{copy} {drop:g}"]
        prints.append(f"let iout_{copy} = i(vout{copy})")
    prints.append("print " + " ".join(f"iout_{copy}" for copy in range(copies)))
    return Path(template).read_text().format(library=spice.library_line(f"{corner.process}_mm"), temp=f"{corner.temp:g}",
                                             seed=seed, half=f"{corner.vdd / 2:g}", copies="\n".join(lines),
                                             prints="\n".join(prints))


def iout_samples(netlist_path, corner, samples, folder, drop, seed=1, template=MISMATCH_DECK):
    """IOUT of SAMPLES mismatch draws, in runs of BATCH copies with seeds SEED, SEED + 1, ..."""
    draws = cdu.sample_runs(corner, samples, folder, "biasgen_mismatch",
                            lambda run_seed, copies: mismatch_deck(netlist_path, corner, run_seed, copies, drop, template),
                            lambda copy: (f"iout_{copy}",), seed, BATCH)
    return np.array([value for value, in draws])
