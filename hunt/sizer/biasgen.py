"""Sizing the bias generator at every corner from the gm/ID tables."""

import dataclasses
import hashlib
import math
import re
import shutil
from pathlib import Path

import numpy as np

from hunt import bench
from hunt.gmid import mismatch, spice, table
from hunt.gmid import corners as corner_list
from hunt.kit import HuntError
from hunt.sizer import cdu
from hunt.sizer.cdu import Check, Result
from hunt.sizer.circuit import Circuit
from hunt.sizer.window import SIGMAS

PROBED = {}                                      # no loop of the generator is broken for a bench
CORE = ("M1", "M2")                              # the pair, the second one K times wider and over the resistor
DEAD = {"ng": "vss", "pg": "vdd"}                # the zero-current state: the nfet gates at VSS, the pfet gates at VDD
TNOM = 27.0                                      # C; ngspice ignores the kit's tref = 30 on its resistor models
BOLTZMANN_Q = 8.617333e-5                        # V per kelvin
OFFSET_STEP = 1e-3                               # V, the gate offset of the sensitivities' difference
RESISTOR_MODEL = "rndiff"                        # the kit's model behind res_generic_nd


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
    coefficients = mismatch.load(tables_root)
    resistor_mismatch()
    units = cdu._units(design, topology, roles, tables)
    devices = cdu.devices_of(design, topology, roles, units)
    result = Result(design, topology, devices, {}, dict(units), {})
    for corner in corners:
        _analyse(result, tables, corner, coefficients)
    return result


def _analyse(result, tables, corner, coefficients):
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
    analysis["mismatch"] = spread(result, built, coefficients)
    sigma = analysis["mismatch"]["sigma"]
    figures.update(sigma_iout=sigma, sigma_relative=sigma / iout, iout_3sigma_low=iout - SIGMAS * sigma,
                   iout_3sigma_high=iout + SIGMAS * sigma)
    result.analyses.append(analysis)


# MISMATCH PREDICTION
def resistor_mismatch(path=None):
    """Refuse a kit whose n-diffusion resistor model draws mismatch, which the prediction has no term for."""
    path = path or spice.kit_root() / spice.LIBRARY.parent / "continuous" / "models_resistors.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the kit's resistor models ({error.strerror})") from None
    line = re.search(rf"^\.model\s+{RESISTOR_MODEL}\s.*$", text, re.M | re.I)
    if not line:
        raise HuntError(f"{path}: no .model {RESISTOR_MODEL}, so the resistor's mismatch is not known")
    if re.search(r"agauss|mc_mm_switch|mismatch", line.group(0), re.I):
        raise HuntError(f"{path}: the kit's {RESISTOR_MODEL} model draws mismatch, and the prediction has no resistor term")


def gate_sigma(coefficients, device, point):
    """Sigma (V) of one device's threshold, referred to its gate at its own gm/ID.

    The fit gives a pair's difference, so one device carries 1 / sqrt(2) of it."""
    relative = coefficients.spread(device.element.model, device.width_um, device.l, point.gm_id)
    return relative / math.sqrt(2) / point.gm_id


def spread(result, built, coefficients):
    """IOUT's sigma (A) from every device's threshold mismatch, per device and per role, at a solved point.

    Each device's sensitivity is dIOUT / dV for a gate offset that raises its VGS magnitude, on the circuit
    linearised at the point."""
    devices, groups = {}, {}
    for name, device in result.devices.items():
        slope = -built.offset_slope(name, "iout", OFFSET_STEP)
        sigma_gate = gate_sigma(coefficients, device, built.points[name])
        devices[name] = {"sensitivity": slope, "sigma_gate": sigma_gate, "sigma": abs(slope) * sigma_gate}
        groups[device.role] = groups.get(device.role, 0.0) + (slope * sigma_gate) ** 2
    groups = {role: math.sqrt(value) for role, value in groups.items()}
    resistors = {element.name: 0.0 for element in result.topology.elements if element.is_resistor}
    total = math.sqrt(sum(value ** 2 for value in groups.values()))
    return {"devices": devices, "groups": groups, "resistors": resistors, "sigma": total}


def describe(result):
    """One line a corner: IOUT, its predicted spread and each group's share."""
    lines = []
    for analysis in result.analyses:
        figures, found = analysis["figures"], analysis["mismatch"]
        iout = figures["iout"]
        shares = ", ".join(f"{role} {100 * value / iout:.2f}%" for role, value in
                           sorted(found["groups"].items(), key=lambda item: -item[1]))
        resistors = ", ".join(f"{name} 0 (no mismatch in the kit's model)" for name in found["resistors"])
        lines.append(f"{analysis['corner']}: IOUT {iout * 1e6:.3f} uA, sigma {100 * figures['sigma_relative']:.2f}% "
                     f"({shares}, {resistors}), 3 sigma {figures['iout_3sigma_low'] * 1e6:.3f} to "
                     f"{figures['iout_3sigma_high'] * 1e6:.3f} uA, supply {figures['supply_current'] * 1e6:.2f} uA")
    return "\n".join(lines)


# STUDY
SUPPLIES = (1.14, 1.26)                          # V, the low and the high supply of the locked corners
LEVELS = ("low", "nominal", "high")


def _solved(result, tables, corner, held=None):
    built = circuit(result.devices, result.design, result.topology, tables, corner, held)
    built.solve(guess=guess(corner))
    return built


def supply_step(result, tables, corner, held=()):
    """IOUT's relative rise from the low to the high supply at CORNER's process and temperature.

    The devices named in HELD keep the VDS of the low supply, so that the rise left out is the share of their
    output conductance."""
    low, high = (dataclasses.replace(corner, vdd=vdd) for vdd in SUPPLIES)
    first = _solved(result, tables, low)
    unknown = sorted(set(held) - set(first.points))
    if unknown:
        raise HuntError(f"no device {', '.join(unknown)} in the generator")
    second = circuit(result.devices, result.design, result.topology, tables, high)
    for transistor in second.transistors:
        if transistor.name in held:
            transistor.vds_held = first.points[transistor.name].vds
    second.solve(guess=guess(high))
    return output_current(second) / output_current(first) - 1


def supply_split(result, tables, corner, parts):
    """The supply step in all, the part carried by each named group of devices in PARTS, and the rest left when
    every group is held, as relative rises of IOUT."""
    total = supply_step(result, tables, corner)
    split = {name: total - supply_step(result, tables, corner, devices) for name, devices in parts.items()}
    rest = supply_step(result, tables, corner, [device for devices in parts.values() for device in devices])
    return {"total": total, **split, "rest": rest}


def resistor_levels(result, tables, corner):
    """IOUT (A) at CORNER with the resistors at each res level of the kit."""
    return {level: output_current(_solved(result, tables, dataclasses.replace(corner, res=level))) for level in LEVELS}


# GATE OFFSETS IN NGSPICE
OFFSET_DECK = Path("benches/biasgen_offsets.cir")


def offset_subckt(text, device, volts, name):
    """The generator's netlist TEXT as subcircuit NAME, with a source of VOLTS in the gate of every unit of DEVICE,
    poled to raise the unit's VGS magnitude as a lower threshold would."""
    lines, units, gate = [], 0, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            line = " ".join([".subckt", name, *words[2:]])
        elif words[:1] == [".ends"]:
            line = f".ends {name}"
        elif words and words[0].upper().startswith(f"X{device.upper()}_"):
            if gate not in (None, words[2]):
                raise HuntError(f"the units of {device} have their gates on {gate} and {words[2]}")
            gate, units = words[2], units + 1
            sign = -1 if "pfet" in line else 1
            words[2] = "offset_gate"
            line = " ".join(words)
        lines.append(line)
    if not units:
        raise HuntError(f"the generator's netlist has no unit of {device}")
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    lines.insert(end, f"voffset offset_gate {gate} {sign * volts:.9g}")
    return "\n".join(lines) + "\n"


def offset_deck(netlist_path, corner, offsets, drop, template=OFFSET_DECK):
    """A deck at CORNER with one copy of the generator as drawn and one for each (device, volts) of OFFSETS,
    printing IOUT of each in amperes as iout_base and iout_DEVICE."""
    text = Path(netlist_path).read_text()
    subckts, copies, prints = [text], [], []
    for name, (device, volts) in [("base", (None, 0.0)), *((device, (device, volts)) for device, volts in offsets)]:
        cell = "biasgen" if device is None else f"biasgen_{device.lower()}"
        if device is not None:
            subckts.append(offset_subckt(text, device, volts, cell))
        copies += [f"x{name} vdd vss out_{name} {cell}", f"vout_{name} vdd out_{name} {drop:g}"]
        prints.append(f"let iout_{name.lower()} = i(vout_{name})")
    prints.append("print " + " ".join(f"iout_{name.lower()}" for name in ["base", *(device for device, _ in offsets)]))
    library = "\n".join([spice.library_line(corner.process), *bench.passive_lines(corner)])
    return Path(template).read_text().format(library=library, temp=f"{corner.temp:g}", half=f"{corner.vdd / 2:g}",
                                             subckts="".join(subckts), copies="\n".join(copies),
                                             prints="\n".join(prints))


def offset_currents(netlist_path, corner, offsets, folder, drop, template=OFFSET_DECK):
    """IOUT (A) with no offset ("base") and with each offset of OFFSETS alone, from one ngspice run."""
    values = spice.printed(spice.run(offset_deck(netlist_path, corner, offsets, drop, template), folder, "offsets"))
    names = ["base", *(device for device, _ in offsets)]
    missing = [name for name in names if f"iout_{name.lower()}" not in values]
    if missing:
        raise HuntError(f"{folder}/offsets.log printed no IOUT of {', '.join(missing)}")
    return {name: values[f"iout_{name.lower()}"] for name in names}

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
    """A deck of COPIES of the generator on the corner's mismatch models and passive levels, printing iout_K of each
    in amperes."""
    lines = [f'.include "{Path(netlist_path).resolve()}"']
    prints = []
    for copy in range(copies):
        lines += [f"x{copy} vdd vss out{copy} biasgen", f"vout{copy} vdd out{copy} {drop:g}"]
        prints.append(f"let iout_{copy} = i(vout{copy})")
    prints.append("print " + " ".join(f"iout_{copy}" for copy in range(copies)))
    library = "\n".join([spice.library_line(f"{corner.process}_mm"), *bench.passive_lines(corner)])
    return Path(template).read_text().format(library=library, temp=f"{corner.temp:g}", seed=seed,
                                             half=f"{corner.vdd / 2:g}", copies="\n".join(lines),
                                             prints="\n".join(prints))


def iout_samples(netlist_path, corner, samples, folder, drop, seed=1, template=MISMATCH_DECK, batch=BATCH):
    """IOUT of SAMPLES mismatch draws, in runs of BATCH copies with seeds SEED, SEED + 1, ..."""
    draws = cdu.sample_runs(corner, samples, folder, "biasgen_mismatch",
                            lambda run_seed, copies: mismatch_deck(netlist_path, corner, run_seed, copies, drop, template),
                            lambda copy: (f"iout_{copy}",), seed, batch)
    return np.array([value for value, in draws])


MONTE_CARLO_TARGET = "make biasgen-montecarlo"
MONTE_CARLO_TITLE = f"# made by '{MONTE_CARLO_TARGET}' (hunt montecarlo biasgen); do not edit"
MONTE_CARLO_CORNERS = ("tt", "ss_cold", "sf_cold", "ff_hot")

# One deck a sample, as signoff runs its samples. Ten copies a deck drew 15% more sigma at tt on this generator
# (1.29% against 1.12% over 200 samples), so the committed runs are never batched.
MONTE_CARLO_COPIES = 1
MONTE_CARLO_COLUMNS = "# corner sample iout_uA"
MONTE_CARLO_HEADER = {"netlist": r"(\S+)", "sha256": r"([0-9a-f]{64})", "samples": r"([1-9]\d*)",
                      "seeds": r"(\d+) to (\d+)", "copies": r"([1-9]\d*)",
                      "output_drop": r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"}


def netlist_hash(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the netlist ({error.strerror})") from None


def monte_carlo(netlist_path, corners, samples, folder, drop, seed=1, copies=MONTE_CARLO_COPIES):
    """The sha256 of the netlist that was run, and IOUT of SAMPLES draws at every one of CORNERS by corner name, in a
    run folder a corner.

    Every corner runs the same seeds, so sample K is the same mismatch draw at each."""
    names = [corner.name for corner in corners]
    if not names:
        raise HuntError("the Monte Carlo runs need at least one corner")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise HuntError(f"corner {', '.join(repeated)} is asked for more than once")

    # Every run reads a copy taken once, because the netlist can be renewed while the runs go on.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "netlist.spice"
    try:
        shutil.copyfile(netlist_path, copy)
    except OSError as error:
        raise HuntError(f"{netlist_path}: cannot read the netlist ({error.strerror})") from None
    found = {corner.name: iout_samples(copy, corner, samples, folder / corner.name, drop, seed, batch=copies)
             for corner in corners}
    return netlist_hash(copy), found


def monte_carlo_text(netlist_path, made_on, found, samples, drop, seed=1, batch=MONTE_CARLO_COPIES):
    """The results file of FOUND (IOUT in amperes by corner), made on the netlist at NETLIST_PATH whose sha256 was
    MADE_ON."""
    runs = math.ceil(samples / batch)
    lines = [MONTE_CARLO_TITLE, f"# netlist {Path(netlist_path).as_posix()}", f"# sha256 {made_on}",
             f"# samples {samples}", f"# seeds {seed} to {seed + runs - 1}", f"# copies {batch}",
             f"# output_drop {drop:g}", MONTE_CARLO_COLUMNS]
    for name, values in found.items():
        if len(values) != samples:
            raise HuntError(f"corner {name} has {len(values)} samples, not {samples}")
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise HuntError(f"corner {name} sample {index}: IOUT is {value}")
            lines.append(f"{name} {index} {value * 1e6:#.6g}")
    return "\n".join(lines) + "\n"


def read_monte_carlo(path, netlist_path):
    """IOUT in amperes of every sample, by corner, of a results file made on the netlist at NETLIST_PATH."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the Monte Carlo results ({error.strerror}); "
                        f"run '{MONTE_CARLO_TARGET}'") from None

    # header
    columns = len(MONTE_CARLO_HEADER) + 2
    lines += [""] * max(0, columns - len(lines))
    if lines[0] != MONTE_CARLO_TITLE:
        raise HuntError(f"{path}: line 1 must be {MONTE_CARLO_TITLE!r}, not {lines[0]!r}")
    header, line_of = {}, {}
    for number, (key, pattern) in enumerate(MONTE_CARLO_HEADER.items(), 2):
        match = re.fullmatch(rf"# {key} {pattern}", lines[number - 1])
        if not match:
            raise HuntError(f"{path}: line {number} must be '# {key} ...', not {lines[number - 1]!r}")
        header[key], line_of[key] = match.groups(), number
    if lines[columns - 1] != MONTE_CARLO_COLUMNS:
        raise HuntError(f"{path}: line {columns} must be {MONTE_CARLO_COLUMNS!r}, not {lines[columns - 1]!r}")
    samples, copies = int(header["samples"][0]), int(header["copies"][0])
    first, last = (int(seed) for seed in header["seeds"])
    if last - first + 1 != math.ceil(samples / copies):
        raise HuntError(f"{path}: line {line_of['seeds']} gives seeds {first} to {last}, but {samples} samples "
                        f"in runs of {copies} take {math.ceil(samples / copies)}")

    made_on, now = header["sha256"][0], netlist_hash(netlist_path)
    if made_on != now:
        raise HuntError(f"{path}: the results are stale, made on a netlist of sha256 {made_on[:12]}..., and "
                        f"{netlist_path} now has {now[:12]}...; run '{MONTE_CARLO_TARGET}' to renew them")

    # samples
    found, seen = {}, {}
    for number, line in enumerate(lines[columns:], columns + 1):
        words = line.split()
        if len(words) != 3:
            raise HuntError(f"{path}: line {number} must be 'corner sample iout_uA', not {line!r}")
        name, index, value = words
        if not re.fullmatch(r"\d+", index) or int(index) >= samples:
            raise HuntError(f"{path}: line {number}: sample {index!r} is not one of 0 to {samples - 1}")
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise HuntError(f"{path}: line {number}: IOUT {words[2]!r} is not a number")
        index = int(index)
        if (name, index) in seen:
            raise HuntError(f"{path}: line {number} repeats sample {index} of {name}, first on line {seen[name, index]}")
        seen[name, index] = number
        found.setdefault(name, {})[index] = value * 1e-6
    if not found:
        raise HuntError(f"{path}: no sample follows the header")
    for name, values in found.items():
        if len(values) != samples:
            raise HuntError(f"{path}: corner {name} has {len(values)} samples, not the {samples} of line "
                            f"{line_of['samples']}")
    return {name: np.array([values[index] for index in range(samples)]) for name, values in found.items()}


def monte_carlo_summary(found):
    """Mean and sigma (ddof = 1) in amperes and sigma / mean of IOUT at every corner."""
    summary = {}
    for name, values in found.items():
        values = np.asarray(values, dtype=float)
        if len(values) < 2:
            raise HuntError(f"corner {name} has {len(values)} samples, and a sigma needs two")
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        if mean <= 0:
            raise HuntError(f"corner {name} has a mean IOUT of {mean:.4g} A, so sigma / mean has no meaning")
        summary[name] = {"mean": mean, "sigma": sigma, "spread": sigma / mean}
    return summary
