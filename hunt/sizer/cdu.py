"""Sizing the differencing unit at every corner from the gm/ID tables."""

import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

from hunt import bench, kit, netlist
from hunt.gmid import build, mismatch, spice, table
from hunt.gmid import corners as corner_list
from hunt.kit import HuntError
from hunt.sizer import design as designs
from hunt.sizer import window
from hunt.sizer import topology as topologies
from hunt.sizer.circuit import Circuit, Transistor

REPORT_CORNERS = ("tt", "ss_cold", "ff_hot")     # where the bias generator's range is reported
GENERATOR_REPORT = Path("build/size/biasgen.json")
BUFFER_REPORT = Path("build/size/buffer.json")
EVERY_CORNER = "every corner"                    # the corner of a design-wide check
AT_GENERATOR = ("alpha_p_3sigma", "alpha_n_3sigma", "bw_p", "bw_n", "supply_current")   # held at the generator's output
SPOT = 1e4                                       # Hz, the rows' low frequency
FREQUENCIES = np.logspace(4, 10, 361)
SIGMAS = 3.0
PROBED = {"MF_p": ("a_p", "fd_p"), "MF_n": ("a_n", "fd_n")}   # the FVF loops are broken at the follower drains
REPLICA, REPLICA_SOURCE = "MFR", "MIR"


@dataclass
class Device:
    name: str
    role: str
    element: object
    units: int
    fingers: int
    l: float

    @property
    def width_um(self):
        return self.units * self.fingers * kit.UNIT_FINGER_W_UM


@dataclass
class Check:
    corner: str
    ibias: float
    figure: str
    value: float
    limit: float
    margin: float       # positive when met, in the figure's unit

    @property
    def met(self):
        return self.margin >= 0


@dataclass
class Result:
    design: object
    topology: object
    devices: dict
    cc_farad: dict
    units: dict
    lengths: dict
    analyses: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    window: dict = None     # the bias window's check, for the unit

    @property
    def misses(self):
        return [check for check in self.checks if not check.met]


# SYMBOLS AND UNITS
def _roles_of(design, topology):
    roles = {}
    for element in topology.elements:
        if not element.is_transistor:
            continue
        symbol = element.symbol("l")
        if not symbol.startswith("l_"):
            raise HuntError(f"{topology.path}: {element.name} has l={{{symbol}}}; a length is named l_ROLE")
        role = symbol[2:]
        if role not in design.roles:
            raise HuntError(f"{design.path}: unknown role '{role}' of {element.name} in {topology.path}; "
                            f"the design file has {', '.join(design.roles)}")
        if kit.device_type(element.model) != design.roles[role].device:
            raise HuntError(f"{design.path}: role '{role}' is a {design.roles[role].device.name}, "
                            f"but {element.name} is a {element.model}")
        roles[element.name] = role
    unused = sorted(set(design.roles) - set(roles.values()))
    if unused:
        raise HuntError(f"{design.path}: unknown role {', '.join(unused)}: no device of {topology.path} has it")
    return roles


def _unit_current(tables, role, vds=None, vsb=0.0):
    """Drain current of one unit of ROLE at its gm/ID target at tt; a diode when VDS is not given."""
    found = tables["tt"][role.device.name]
    vgs = 0.5
    for _ in range(50):
        step = found.vgs_at(role.gm_id, role.l, vds if vds is not None else vgs, vsb)
        if abs(step - vgs) < 1e-6:
            break
        vgs = step
    return found.lookup("id", role.l, vgs, vds if vds is not None else vgs, vsb) * role.fingers / 2


def _units(design, topology, roles, tables):
    units = {}
    for name, role in design.roles.items():
        for member, count in role.units.items():
            units[member] = count
        if role.members:
            per_unit = _unit_current(tables, role)
            denominator = math.lcm(*(Fraction(value).limit_denominator(64).denominator for value in role.members.values()))
            reference = design.ibias / per_unit
            steps = max(1, round(reference / denominator))
            for member, ratio in role.members.items():
                units[member] = int(round(ratio * steps * denominator))
    return units


def devices_of(design, topology, roles, units, lengths=None):
    lengths = lengths or {}
    devices = {}
    for element in topology.elements:
        if element.is_resistor:
            continue
        if element.is_capacitor:
            if set(element.sizes.values()) != {"w_cc"}:
                raise HuntError(f"{topology.path}: capacitor {element.name} is sized by {{w_cc}}, the design's cc_um")
            continue
        role = design.roles[roles[element.name]]
        symbol = element.symbol("units")
        if not symbol.startswith("n_") or symbol[2:] not in units:
            raise HuntError(f"{design.path}: no unit count for {element.name} ({{{symbol}}}); give it under its role's units")
        devices[element.name] = Device(element.name, role.name, element, int(units[symbol[2:]]), role.fingers,
                                       lengths.get(role.name, role.l))
    return devices


# MIM CAPACITANCE
def mim_parameters(cap_level):
    """The kit's MiM area capacitance (F per m2) and edge growth (m) at a cap corner, as its combined models read them."""
    path = spice.passive_parameters("cap", cap_level)
    try:
        text = path.read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the kit's capacitor parameters ({error.strerror})") from None
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{key}\s*=\s*\{{([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\}}", text)
        if not match:
            raise HuntError(f"{path}: no {key} of the form {{NOMINAL+corner_factor*SHIFT}}")
        values[key] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"]


def mim_farad(side_um, cap_level):
    area, growth = mim_parameters(cap_level)
    side = side_um + growth * 1e6
    return area * side * side


# CIRCUIT AT ONE CORNER
def elements_at(devices, topology, tables, corner, cc_farad):
    """The transistors on the corner's tables and the MiM capacitors of a sized block."""
    transistors = []
    for device in devices.values():
        drain, gate, source, bulk = device.element.nodes
        found = tables[corner.name][kit.device_type(device.element.model).name]
        transistors.append(Transistor(device.name, drain, gate, source, bulk, found, device.l,
                                      device.width_um / found.width_um))
    capacitors = [(element.name, *element.nodes, cc_farad) for element in topology.elements if element.is_capacitor]
    return transistors, capacitors


def circuit(devices, topology, tables, corner, ibias, cc_farad, held=("z",), inputs=None):
    transistors, capacitors = elements_at(devices, topology, tables, corner, cc_farad)
    fixed = {"vdd": corner.vdd / 2, "vss": -corner.vdd / 2, "agnd": 0.0}
    for node in held:
        fixed[node] = 0.0
    sources = [("ibias", "vss", ibias)]
    for node, amps in (inputs or {}).items():
        sources.append(("agnd", node, amps))
    return Circuit(transistors, capacitors, fixed, sources)


def tian(built, split, old, new, frequencies, capacitors=(), release=(), resistors=()):
    """A loop's gain by Tian's two injections at a break from node OLD to NEW, as the loop benches measure it."""
    loads = {"capacitors": capacitors, "release": release, "resistors": resistors}
    first, current_first = built.ac(frequencies, probes=[(new, old, 1.0)], split=split, **loads)
    second, current_second = built.ac(frequencies, injections={new: 1.0}, probes=[(new, old, 0.0)], split=split,
                                      **loads)
    vx1, ix1 = first[new], current_first[:, 0]
    vx2, ix2 = second[new], current_second[:, 0]
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_at(frequencies, gain, crossing):
    """The loop's phase at CROSSING in degrees, wrapped into (-360, 0]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = float(np.interp(np.log10(crossing), np.log10(frequencies), phase))
    return at - 360 * math.ceil(at / 360)


def loop_gain(built, side, cin, frequencies=FREQUENCIES):
    """The FVF loop's gain at the follower's drain, with CIN at P and N."""
    old, new = PROBED[f"MF_{side}"]
    capacitors = [("cin_p", "p", "agnd", cin), ("cin_n", "n", "agnd", cin)] if cin else []
    return tian(built, {f"MF_{side}": (old, new)}, old, new, frequencies, capacitors)


def _crossing(frequencies, magnitude, level):
    """Frequency where MAGNITUDE first falls through LEVEL, by interpolation in log f; None if it never does."""
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        return None
    index = below[0]
    low, high = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return 10 ** (low + fraction * (high - low))


def figures(built, input_capacitance):
    """The unit's predicted figures at one corner and bias, on a solved circuit."""
    result = {}
    voltages = built.voltages
    for side, sign in (("p", 1.0), ("n", -1.0)):
        response, current = built.ac(FREQUENCIES, injections={side: 1.0}, probes=[("z", "agnd", 0.0)], release=("z",))
        transfer = sign * current[:, 0]
        result[f"alpha_{side}"] = float(transfer[0].real)
        result[f"rin_{side}"] = float(abs(response[side][0]))
        result[f"bw_{side}"] = _crossing(FREQUENCIES, np.abs(transfer) / abs(transfer[0]), 1 / math.sqrt(2))
        gain = loop_gain(built, side, 0.0)
        result[f"t_{side}"] = float(abs(gain[0]))
        result[f"split_{side}"] = float(1 / (1 + abs(gain[0])))
        loaded = loop_gain(built, side, input_capacitance)
        crossing = _crossing(FREQUENCIES, np.abs(loaded), 1.0)
        result[f"fu_{side}"] = crossing
        result[f"phase_{side}"] = None if crossing is None else phase_at(FREQUENCIES, loaded, crossing)
    response, _ = built.ac([SPOT, 1e6], injections={"z": 1.0}, release=("z",))
    result["rz"] = float(abs(response["z"][0]))
    result["cz"] = float((1 / response["z"][1]).imag / (2 * math.pi * 1e6))
    result["supply_current"] = -built.current_into("vdd")
    result["agnd_current"] = built.current_into("agnd")
    result["iz"] = built.current_into("z")
    result["v_p"] = voltages["p"]
    result["v_n"] = voltages["n"]
    return result


# SIZING
def load_tables(corners, root):
    return {corner.name: {device: table.load(corner.name, device, root) for device in kit.DEVICES} for corner in corners}


def block_of(design_path, block, what):
    """The design file and topology of a block, refused unless the file is of BLOCK and the topology its .subckt."""
    design = designs.load(design_path)
    if design.block != block:
        raise HuntError(f"{design.path}: block '{design.block}' is not {what}")
    topology = topologies.read(design.topology)
    if topology.name != design.block:
        raise HuntError(f"{design.path}: block '{design.block}', but {topology.path} holds .subckt {topology.name}")
    return design, topology


def size(design_path, tables_root=table.ROOT, corners=None, generator=GENERATOR_REPORT, buffer=BUFFER_REPORT):
    design, topology = block_of(design_path, "cdu", "a differencing unit")
    if design.window is None:
        raise HuntError(f"{design.path}: no [window], so the unit's k and the generator's window are not known")
    found = window.generator_outputs(generator)
    spread = window.buffer_spread(buffer)
    roles = _roles_of(design, topology)
    corners = corners or corner_list.read_corners()
    absent = sorted({corner.name for corner in corners} - set(found))
    if absent:
        raise HuntError(f"{generator} has no output at {', '.join(absent)}")
    generated = {corner.name: found[corner.name] for corner in corners}
    outputs = {name: output.iout for name, output in generated.items()}
    tables = load_tables(corners, tables_root)
    coefficients = mismatch.load(tables_root)
    units = _units(design, topology, roles, tables)

    sink_role = next((role for role in design.roles.values() if role.matched), None)
    if sink_role is None:
        raise HuntError(f"{design.path}: no role has matched pairs")
    source_role = next(role for role in design.roles.values() if role.members)
    ib1 = design.ibias * source_role.members["mi_p"]
    lengths = {sink_role.name: sink_role.l}
    units["sink"] = _sink_units(tables, sink_role, sink_role.l, ib1, corners)
    cc = {level: mim_farad(design.cc_um, level) for level in ("low", "nominal", "high")}

    # The first pass gives alpha before mismatch at every corner. The sinks then take the smallest gate area, over
    # the table's lengths at the role's gm/ID, whose 3-sigma spread fits what is left of the alpha window.
    devices = devices_of(design, topology, roles, units, lengths)
    first = Result(design, topology, devices, cc, dict(units), dict(lengths))
    _analyse(first, tables, corners, coefficients, sink_role, outputs)
    rooms = {}
    for analysis in first.analyses:
        if analysis["ibias"] != design.ibias:
            continue
        for side in ("p", "n"):
            alpha = analysis["figures"][f"alpha_{side}"]
            rooms[analysis["corner"], side] = min(alpha - design.budget["alpha_low"], design.budget["alpha_high"] - alpha)
    chosen = design.mismatch_corners or [corner.name for corner in corners]
    unknown = sorted(set(chosen) - {corner.name for corner in corners})
    if unknown:
        raise HuntError(f"{design.path}: mismatch_corners names {', '.join(unknown)}, which the limits do not")
    choice = _sink_area(tables, coefficients, sink_role, ib1, [corner for corner in corners if corner.name in chosen], rooms)
    if choice is None:
        _window(first, generated, spread, source_role)
        return first
    lengths[sink_role.name], units["sink"] = choice
    devices = devices_of(design, topology, roles, units, lengths)
    result = Result(design, topology, devices, cc, dict(units), dict(lengths))
    _analyse(result, tables, corners, coefficients, sink_role, outputs)
    _window(result, generated, spread, source_role)
    return result


def _window(result, generated, spread, source_role):
    """The generator's outputs against the window of the unit's k, at its corners alone and moved out by 3 sigma of
    each corner's own mismatch, and k itself."""
    limits = result.design.window
    found = {}
    for label, sigmas in (("", 0.0), (" mismatch", window.SIGMAS)):
        checked = window.check(generated, limits, spread, sigmas)
        found[label.strip() or "corners"] = checked
        result.checks.append(Check(checked.lowest_corner, None, f"window low{label}", checked.iout_min, checked.low,
                                   checked.low_margin))
        result.checks.append(Check(checked.highest_corner, None, f"window high{label}", checked.supply, limits.limit,
                                   checked.high_margin))
    ratio = source_role.members["mi_p"] / source_role.members["mpb"]
    result.checks.append(Check(EVERY_CORNER, None, *k_check(ratio, limits.k)))
    result.window = {name: dataclasses.asdict(checked) for name, checked in found.items()}
    result.window["spread_per_ibias"] = spread
    result.window["k"] = limits.k


def _sink_units(tables, role, l, current, corners):
    sized = designs.Role(role.name, role.device, l, role.fingers, role.gm_id)
    unit = _unit_current(tables, sized, vds=min(corner.vdd for corner in corners) / 2)
    return max(1, round(current / unit))


def _vgs_at(found, l, width_um, current, vds):
    """VGS of a device of WIDTH at CURRENT, VSB = 0."""
    grid = found.axes["vgs"]
    density = found.lookup("id/w", l, grid, vds, 0.0)
    return float(np.interp(math.log(current / width_um), np.log(np.maximum(density, 1e-30)), grid))


def _sink_area(tables, coefficients, role, current, corners, rooms):
    """(L, units) of the smallest matched pair that fits ROOMS at every corner, or None.

    alpha is a small-signal ratio, so each mirror's spread is that of its gm ratio."""
    candidates = []
    for l in tables[corners[0].name][role.device.name].axes["l"]:
        if l < role.l - 1e-9:
            continue
        units = _sink_units(tables, role, float(l), current, corners)
        width = units * role.fingers * kit.UNIT_FINGER_W_UM
        fits = True
        for corner in corners:
            found = tables[corner.name][role.device.name]
            vds = corner.vdd / 2
            spread = _gm_spread(found, coefficients, width, float(l), _vgs_at(found, float(l), width, current, vds), vds)
            if SIGMAS * math.sqrt(2) * spread > rooms[corner.name, "p"] or SIGMAS * spread > rooms[corner.name, "n"]:
                fits = False
                break
        if fits:
            candidates.append((width * float(l), float(l), units))
    if not candidates:
        return None
    _, l, units = min(candidates)
    return l, units


def _gm_spread(found, coefficients, width_um, l, vgs, vds, vsb=0.0):
    """Sigma of the gm ratio of a mirror pair of FOUND's device type at a bias point."""
    return coefficients.gm_ratio(found.device, width_um, l, found.log_slope("gm", l, vgs, vds, vsb))


def mirror_spreads(built, devices, tables, corner, coefficients, role):
    """Per matched pair, by its sink's name: (sigma of the gm ratio, sigma of the DC current ratio)."""
    found = tables[corner.name][role.device.name]
    spreads = {}
    for sink, _ in role.matched:
        point, device = built.points[sink], devices[sink]
        spreads[sink] = (_gm_spread(found, coefficients, device.width_um, device.l, point.vgs, point.vds, point.vsb),
                         coefficients.current_ratio(role.device.name, device.width_um, device.l, point.gm_id))
    return spreads


def runs_of(design, corners, reported):
    """(corner, IBIAS) of every corner at the design's IBIAS, then the reported IBIAS at the REPORTED corners."""
    runs = [(corner, design.ibias) for corner in corners]
    return runs + [(corner, ibias) for ibias in design.report_ibias for corner in corners if corner.name in reported]


# MAGNITUDE CHECKS
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HuntError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _budget(budget, key):
    if key not in budget:
        raise HuntError(f"the budget has no {key}")
    return _number(budget[key], f"the budget's {key}")


def input_checks(v_p, v_n, budget):
    """(figure, value, limit, margin) of V(p) and V(n) against the input offset, either sign."""
    limit = _budget(budget, "vin_offset")
    checks = []
    for side, level in (("p", v_p), ("n", v_n)):
        level = _number(level, f"V({side})")
        checks.append((f"v_{side}", level, limit, limit - abs(level)))
    return checks


def drain_checks(v_p, v_n, v_z, budget):
    """(figure, value, limit, margin) of the matched pairs' drain spacings in mV, either sign."""
    limit = _budget(budget, "matched_drains_mv")
    levels = {node: _number(level, f"V({node})") for node, level in (("p", v_p), ("n", v_n), ("z", v_z))}
    checks = []
    for figure, first, second in (("matched drains MS_p:MCp", "p", "n"), ("matched drains MS_n:MCn", "n", "z")):
        spacing = abs(levels[first] - levels[second]) * 1e3
        checks.append((figure, spacing, limit, limit - spacing))
    return checks


def agnd_check(current, budget):
    """(figure, value, limit, margin) of the current into AGND, either sign."""
    limit = _budget(budget, "agnd_current")
    current = _number(current, "I(AGND)")
    return "agnd_current", current, limit, limit - abs(current)


def k_check(ratio, k):
    """(figure, value, limit, margin) of the sources' IB1 / IBIAS, which is met only when it equals k."""
    ratio, k = _number(ratio, "the sources' IB1 / IBIAS"), _number(k, "the window's k")
    return "k", ratio, k, -abs(ratio - k)


def _analyse(result, tables, corners, coefficients, sink_role, outputs):
    """Every run of runs_of, then every corner at the generator's OUTPUTS there, where only AT_GENERATOR is held."""
    design = result.design
    budget = design.budget
    runs = [(corner, ibias, False) for corner, ibias in runs_of(design, corners, REPORT_CORNERS)]
    runs += [(corner, outputs[corner.name], True) for corner in corners]
    solved = {}
    for corner, ibias, generated in runs:
        cc = result.cc_farad[corner.cap]
        built = circuit(result.devices, result.topology, tables, corner, ibias, cc)
        try:
            solved.setdefault(corner.name, built.solve(guess=solved.get(corner.name)))
        except HuntError as error:
            raise HuntError(f"{corner.name} at IBIAS {ibias * 1e6:g} uA, sinks of {result.devices['MS_p'].units} units: {error}") from None
        predicted = figures(built, design.input_capacitance)
        analysis = {"corner": corner.name, "ibias": ibias, "voltages": built.voltages, "figures": predicted,
                    "devices": {}}
        nominal = ibias == design.ibias and not generated
        analysis["generator"] = generated
        checks = []

        def check(figure, value, limit, margin):
            if nominal:
                checks.append(Check(corner.name, ibias, figure, value, limit, margin))
            elif analysis["generator"] and figure in AT_GENERATOR:
                checks.append(Check(corner.name, ibias, f"{figure} at generator", value, limit, margin))
            analysis.setdefault("checks", []).append({"figure": figure, "value": value, "limit": limit, "margin": margin})

        # saturation
        for name, point in built.points.items():
            role = design.roles[result.devices[name].role]
            diode = result.devices[name].element.nodes[0] == result.devices[name].element.nodes[1]
            margin = point.vds - point.vdsat - budget["saturation_margin"]
            analysis["devices"][name] = {"vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "id": point.id,
                                         "gm": point.gm, "gds": point.gds, "gmb": point.gmb, "gm_id": point.gm_id,
                                         "vdsat": point.vdsat, "margin": margin}
            if role.saturated and not diode:
                check(f"saturation {name}", point.vds, point.vdsat + budget["saturation_margin"], margin)

        # follower headroom and input level
        mir = built.points[REPLICA_SOURCE]
        vref = built.voltages["vref"]
        check("vref", vref, corner.vdd / 2 - mir.vdsat, corner.vdd / 2 - mir.vdsat - vref)
        for found in input_checks(predicted["v_p"], predicted["v_n"], budget):
            check(*found)
        for found in drain_checks(built.voltages["p"], built.voltages["n"], built.voltages["z"], budget):
            check(*found)
        replica = built.points[REPLICA].id / built.points["MF_p"].id
        check("replica fraction", replica, budget["replica_fraction"], budget["replica_fraction"] - replica)
        check(*agnd_check(predicted["agnd_current"], budget))

        # loop, transfer and impedances
        for side in ("p", "n"):
            check(f"t_{side}", predicted[f"t_{side}"], budget["loop_gain"], predicted[f"t_{side}"] - budget["loop_gain"])
            bandwidth = predicted[f"bw_{side}"] or 0.0
            check(f"bw_{side}", bandwidth, budget["bandwidth"], bandwidth - budget["bandwidth"])
            check(f"rin_{side}", predicted[f"rin_{side}"], budget["rin"], budget["rin"] - predicted[f"rin_{side}"])

            # a loop whose gain never falls through one has no margin at all
            phase = predicted[f"phase_{side}"]
            margin = 0.0 if phase is None else 180.0 + phase
            check(f"pm_{side}", margin, budget["phase_margin"], margin - budget["phase_margin"])
        check("rz", predicted["rz"], budget["rz"], predicted["rz"] - budget["rz"])
        check("supply_current", predicted["supply_current"], budget["supply_share"],
              budget["supply_share"] - predicted["supply_current"])
        check("cz", predicted["cz"], budget["cz"], budget["cz"] - predicted["cz"])

        # alpha with 3 sigma of the two mirrors' gm ratios; the current ratios set the offset at z
        spreads = mirror_spreads(built, result.devices, tables, corner, coefficients, sink_role)
        sigma_p = math.sqrt(sum(gm ** 2 for gm, _ in spreads.values()))
        sigma_n = spreads["MS_n"][0]
        predicted["sigma_alpha_p"] = sigma_p
        predicted["sigma_alpha_n"] = sigma_n
        predicted["sigma_current_MS_p"] = spreads["MS_p"][1]
        predicted["sigma_current_MS_n"] = spreads["MS_n"][1]
        for side, sigma in (("p", sigma_p), ("n", sigma_n)):
            alpha = predicted[f"alpha_{side}"]
            low, high = alpha - SIGMAS * sigma, alpha + SIGMAS * sigma
            check(f"alpha_{side}_3sigma", low, budget["alpha_low"],
                  min(low - budget["alpha_low"], budget["alpha_high"] - high))

        # input range
        if nominal:
            for side in ("p", "n"):
                for amps in (-design.input_range, design.input_range):
                    driven = circuit(result.devices, result.topology, tables, corner, ibias, cc, inputs={side: amps})
                    driven.solve(guess=built.voltages)
                    sign = 1.0 if side == "p" else -1.0
                    _, current = driven.ac([SPOT], injections={side: 1.0}, probes=[("z", "agnd", 0.0)], release=("z",))
                    alpha = float(sign * current[0, 0].real)
                    margins = {name: point.vds - point.vdsat - budget["saturation_margin"]
                               for name, point in driven.points.items()
                               if design.roles[result.devices[name].role].saturated
                               and result.devices[name].element.nodes[0] != result.devices[name].element.nodes[1]}
                    tightest = min(margins, key=margins.get)
                    worst = margins[tightest]
                    label = f"range {side} {amps * 1e6:+.0f} uA"
                    predicted[f"{label} alpha"] = alpha
                    predicted[f"{label} tightest device"] = tightest
                    check(f"{label} alpha", alpha, budget["alpha_low"], alpha - budget["alpha_low"])
                    check(f"{label} saturation", worst, 0.0, worst)
        result.checks.extend(checks)
        result.analyses.append(analysis)


# BENCHES
BENCHES = {"current": ("benches/cdu_current.cir", False), "impedance": ("benches/cdu_impedance.cir", False),
           "op": ("benches/cdu_op.cir", False), "loop": ("benches/cdu_loop.cir", True)}


def points(corners):
    """Every corner at the design's IBIAS of 10 uA, and tt at 7 and 14 uA."""
    return [(corner.name, 10e-6) for corner in corners] + [("tt", 7e-6), ("tt", 14e-6)]


def names_of(extra):
    return "-".join(extra) or "plain"


def measure(result, jobs, folder, generator, benches=None, probes=None, tag=names_of):
    """A block's own benches on RESULT's netlist, each job (point, bench, params), in parallel up to the cores.

    A point is (corner, IBIAS), and a block with no IBIAS pin gives None. benches and probes default to the unit's. Returns the printed figures by (point, tag), where the tag names the
    job's extra parameters or is "plain"."""
    benches = benches or BENCHES
    probes = probes or PROBED
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    views = {}
    for probed in (False, True):
        path = folder / f"{result.topology.name}{'_probe' if probed else ''}.spice"
        path.write_text(netlist.block_subckt(result.topology, result.devices, result.design.cc_um, generator,
                                             probes if probed else None, result.design.resistors))
        views[probed] = path

    def run(job):
        (corner, ibias), name, extra = job
        deck, probed = benches[name]
        tag_of = tag(extra)
        if ibias is None:
            where, params = folder / f"{corner}-{name}-{tag_of}", extra
        else:
            where, params = folder / f"{corner}-{ibias * 1e6:g}uA-{name}-{tag_of}", {"ibias": ibias, **extra}
        return (corner, ibias), tag_of, bench.run(deck, bench.corner_by_name(corner), [views[probed]], where,
                                                  params=params)

    found = {}
    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        for point, tag_of, figures in pool.map(run, jobs):
            found.setdefault((point, tag_of), {}).update(figures)
    return found


MISMATCH_DECK = Path("benches/cdu_mismatch.cir")
BATCH = 5            # copies a run; the kit's subcircuit expansion grows faster than the copies


def mismatch_deck(netlist_path, corner, ibias, seed, copies, template=MISMATCH_DECK):
    """A deck of COPIES of the unit on the corner's mismatch models and passive levels, printing alpha_p_K and alpha_n_K
    of each."""
    units, alpha_p, alpha_n, swap = [], [], [], []
    for copy in range(copies):
        units += [f"iib{copy} ibias{copy} vss {ibias:g}", f"x{copy} vdd vss agnd ibias{copy} p{copy} n{copy} z{copy} cdu",
                  f"vz{copy} z{copy} 0 0", f"ip{copy} 0 p{copy} dc 0 ac 1", f"in{copy} 0 n{copy} dc 0 ac 0"]
        alpha_p.append(f"let alpha_p_{copy} = real(i(vz{copy}))")
        alpha_n.append(f"let alpha_n_{copy} = real(-i(vz{copy}))")
        swap += [f"alter @ip{copy}[acmag]=0", f"alter @in{copy}[acmag]=1"]
    names = " ".join(f"alpha_p_{copy}" for copy in range(copies))
    alpha_p.append(f"print {names}")
    alpha_n.append(f"print {names.replace('alpha_p', 'alpha_n')}")
    library = "\n".join([spice.library_line(f"{corner.process}_mm"), *bench.passive_lines(corner)])
    body = Path(template).read_text().format(
        library=library, temp=f"{corner.temp:g}", seed=seed, half=f"{corner.vdd / 2:g}",
        copies="\n".join([f'.include "{Path(netlist_path).resolve()}"', *units]), alpha_p="\n".join(alpha_p),
        swap="\n".join(swap), alpha_n="\n".join(alpha_n))
    return body


def sample_runs(corner, samples, folder, stem, deck, names, seed=1, batch=BATCH):
    """SAMPLES mismatch draws in runs of up to BATCH copies with seeds SEED, SEED + 1, ...

    deck(seed, copies) gives a run's deck, and names(copy) the figures it prints for one copy. Returns a tuple of
    those figures for every draw."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise HuntError(f"the mismatch runs need at least one sample, not {samples!r}")
    folder = Path(folder)
    batches = [min(batch, samples - start) for start in range(0, samples, batch)]

    def run(job):
        index, copies = job
        where = folder / f"{corner.name}-{index}"
        values = spice.printed(spice.run(deck(seed + index, copies), where, stem))
        found = []
        for copy in range(copies):
            missing = [name for name in names(copy) if name not in values]
            if missing:
                raise HuntError(f"{where / stem}.log printed no {', '.join(missing)}")
            found.append(tuple(values[name] for name in names(copy)))
        return found

    with ThreadPoolExecutor(max_workers=build.cores()) as pool:
        return [draw for found in pool.map(run, enumerate(batches)) for draw in found]


def alpha_samples(netlist_path, corner, samples, folder, seed=1, ibias=10e-6, template=MISMATCH_DECK):
    """alpha_p and alpha_n of SAMPLES mismatch draws of the unit, in runs of BATCH copies with seeds SEED, SEED + 1, ..."""
    draws = sample_runs(corner, samples, folder, "cdu_mismatch",
                        lambda run_seed, copies: mismatch_deck(netlist_path, corner, ibias, run_seed, copies, template),
                        lambda copy: (f"alpha_p_{copy}", f"alpha_n_{copy}"), seed)
    return {"alpha_p": np.array([p for p, _ in draws]), "alpha_n": np.array([n for _, n in draws])}


def analysis_at(result, point):
    for entry in result.analyses:
        if entry["corner"] == point[0] and math.isclose(entry["ibias"], point[1]):
            return entry
    raise HuntError(f"the sizer has no analysis at {point[0]}, IBIAS {point[1] * 1e6:g} uA")


# REPORT
def summary(result):
    """One line a missed target: its worst corner and margin, in the open-items list's form."""
    from hunt.sizer import pending
    grouped = {}
    for position, check in enumerate(result.misses):
        grouped.setdefault(pending.key(check.figure), {})[position] = check.margin
    worst_of = {name: result.misses[table.extreme(margins, "min")[0]] for name, margins in grouped.items()}
    lines = [f"{len(result.devices)} devices, {len(result.analyses)} corner and bias points, {len(result.misses)} misses"]
    for name, check in sorted(worst_of.items()):
        lines.append(f"hunt:size:{result.design.block}:{name}  misses at {check.corner}: {check.figure} is {check.value:.4g} "
                     f"against {check.limit:.4g}, margin {check.margin:.3g}")
    return "\n".join(lines)


def read_size(path):
    """Devices, topology and design of a size file."""
    try:
        data = json.loads(Path(path).read_text())
        design = designs.load(data["design"])
        units = data["units"]
        lengths = data["lengths"]
        sized = data["sized"]
    except OSError as error:
        raise HuntError(f"{path}: cannot read the size file ({error.strerror}); run 'hunt size' first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise HuntError(f"{path}: garbled size file ({error})") from None
    topology = topologies.read(design.topology)
    return devices_of(design, topology, _roles_of(design, topology), units, lengths), topology, design, sized


def report(result):
    data = {"block": result.design.block, "design": str(result.design.path), "sized": not result.misses,
            "units": result.units, "lengths": result.lengths,
            "devices": {name: {"role": device.role, "model": device.element.model, "units": device.units,
                               "fingers": device.fingers, "w_um": device.width_um, "l_um": device.l}
                        for name, device in result.devices.items()},
            "cc_farad": result.cc_farad, "analyses": result.analyses, "window": result.window,
            "misses": [check.__dict__ for check in result.misses]}
    return data


def write(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report(result), indent=1, default=float) + "\n")
