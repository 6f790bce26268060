"""Sizing the class-AB buffer at every corner from the gm/ID tables."""

import math

import numpy as np

from hunt.gmid import table
from hunt.gmid import corners as corner_list
from hunt.kit import HuntError
from hunt.sizer import cdu
from hunt.sizer.cdu import Check, Result
from hunt.sizer.circuit import Circuit

SPOT = 1e4                                       # Hz, the rows' low frequency
FREQUENCIES = np.logspace(4, 10, 361)
PROBED = {"M1": ("w", "wf"), "M1P": ("w", "wf")}   # the loop is broken at the gates of both input followers
OUTPUTS = ("MPO", "MNO")
WELLS = {"wn": ("y", 1.0), "wp": ("yp", -1.0)}    # well node: (source node it biases, sign of a forward bias)
SENSE_STEP = 1e-3                                # V, W moved either side of Z for the loop's sign
F0 = 1.061e6                                     # Hz, the all-pass centre
REPORT_CORNERS = ("tt",)                         # where the bias generator's range is reported


# CIRCUIT AT ONE CORNER
def circuit(devices, topology, tables, corner, ibias, cc_farad, z=0.0, w=None, sources=(), resistors=()):
    transistors, capacitors = cdu.elements_at(devices, topology, tables, corner, cc_farad)
    fixed = {"vdd": corner.vdd / 2, "vss": -corner.vdd / 2, "agnd": 0.0, "z": z}
    if w is not None:
        fixed["w"] = w
    return Circuit(transistors, capacitors, fixed, [("ibias", "vss", ibias), *sources], list(resistors))


def loads(budget):
    """The loop's three loads at W: (name, resistors, capacitors, released nodes)."""
    return [("open", [], [], ()),
            ("load", [("rl", "w", "agnd", budget["load"])], [], ()),
            ("series", [("rs", "w", "wx", budget["series_r"])], [("cs", "wx", "agnd", budget["series_c"])], ("wx",))]


def loop_gain(built, resistors=(), capacitors=(), release=(), frequencies=FREQUENCIES):
    """The loop's gain at the input followers' gates, as the loop bench measures it."""
    return cdu.tian(built, PROBED, "w", "wf", frequencies, capacitors, release, resistors)


def phase_margin(frequencies, gain):
    """(unity-gain frequency, phase margin in degrees); a loop that never falls through one has no margin."""
    crossing = cdu._crossing(frequencies, np.abs(gain), 1.0)
    if crossing is None:
        return None, 0.0
    return crossing, 180.0 + cdu.phase_at(frequencies, gain, crossing)


def forward_biases(voltages):
    """Forward bias of each well on the sources it holds, in volts (negative when reverse)."""
    return {well: sign * (voltages[well] - voltages[source]) for well, (source, sign) in WELLS.items()}


def paths_into(built, node):
    """Current that each device drives into NODE, by name."""
    found = {}
    transistors = {transistor.name: transistor for transistor in built.transistors}
    for name, point in built.points.items():
        flow = transistors[name].sign * point.id
        if point.drain == node:
            found[name] = -flow
        elif point.source == node:
            found[name] = flow
    return found


def sense(devices, topology, tables, corner, ibias, cc_farad, z=0.0, guess=None):
    """Slopes in siemens of the current into W as V(W) rises with Z fixed: the whole circuit, and each path."""
    sides = []
    for step in (-SENSE_STEP, SENSE_STEP):
        held = circuit(devices, topology, tables, corner, ibias, cc_farad, z=z, w=z + step)
        held.solve(guess=guess)
        sides.append((held.current_into("w"), paths_into(held, "w")))
    (low, low_paths), (high, high_paths) = sides
    slopes = {name: (high_paths[name] - low_paths.get(name, 0.0)) / (2 * SENSE_STEP) for name in high_paths}
    return (high - low) / (2 * SENSE_STEP), slopes


def check_sense(devices, topology, tables, corner, ibias, cc_farad, guess=None):
    total, slopes = sense(devices, topology, tables, corner, ibias, cc_farad, guess=guess)
    rising = sorted(name for name, slope in slopes.items() if slope > 0)
    if total > 0 or rising:
        which = f" through {', '.join(rising)}" if rising else ""
        raise HuntError(f"positive loop at {corner.name}: the current into W rises with V(W){which} "
                        f"({total * 1e6:+.3g} uA/V in all), so W would not follow Z")
    return total, slopes


def figures(built, budget):
    """The buffer's small-signal figures at one corner and bias, on a solved circuit with Z at AGND."""
    result = {}
    response, _ = built.ac([SPOT], probes=[("z", "agnd", 1.0)], release=("z",))
    result["beta_open"] = float(response["w"][0].real)
    load = [("rl", "w", "agnd", budget["load"])]
    response, _ = built.ac(FREQUENCIES, probes=[("z", "agnd", 1.0)], release=("z",), resistors=load)
    transfer = response["w"]
    result["beta"] = float(transfer[0].real)
    result["bw_v"] = cdu._crossing(FREQUENCIES, np.abs(transfer) / abs(transfer[0]), 1 / math.sqrt(2))
    response, _ = built.ac([SPOT], injections={"w": 1.0})
    result["rout_w"] = float(abs(response["w"][0]))

    # The voltage path's phase at the all-pass centre with R2 and C2 at W. The lag that W's impedance puts on C2
    # is inside it, at f0, where that impedance is mostly inductive and well above Rw at 10 kHz.
    _, resistors, capacitors, release = loads(budget)[2]
    response, _ = built.ac([F0], probes=[("z", "agnd", 1.0)], release=("z", *release), resistors=resistors,
                           capacitors=capacitors)
    result["phase_v"] = float(np.degrees(np.angle(response["w"][0])))
    response, _ = built.ac([F0], injections={"w": 1.0})
    result["zw_f0_real"] = float(response["w"][0].real)
    result["zw_f0_imag"] = float(response["w"][0].imag)
    for name, resistors, capacitors, release in loads(budget):
        gain = loop_gain(built, resistors, capacitors, release)
        crossing, margin = phase_margin(FREQUENCIES, gain)
        result[f"t0_{name}"] = float(abs(gain[0]))
        result[f"fu_{name}"] = crossing
        result[f"pm_{name}"] = margin
    return result


def operating(built):
    voltages = built.voltages
    found = {"v_w": voltages["w"], "follow": voltages["w"] - voltages["z"], "supply_current": -built.current_into("vdd"),
             "iq": built.points["MPO"].id, "iq_n": built.points["MNO"].id}
    for well, bias in forward_biases(voltages).items():
        found[f"forward_{well}"] = bias
        found[f"junction_{well}"] = junction_current(built, well)
    return found


def junction_current(built, well):
    """Forward current of every junction in WELL, in amperes."""
    bulks = {transistor.name: transistor.bulk for transistor in built.transistors}
    return sum(point.ibs + point.ibd for name, point in built.points.items() if bulks[name] == well)


def saturation(built, result, budget):
    margins = {}
    for name, point in built.points.items():
        device = result.devices[name]
        role = result.design.roles[device.role]
        drain, gate = device.element.nodes[:2]
        if role.saturated and drain != gate:
            margins[name] = point.vds - point.vdsat - budget["saturation_margin"]
    return margins


# SIZING
def size(design_path, tables_root=table.ROOT, corners=None):
    design, topology = cdu.block_of(design_path, "buffer", "a buffer")
    for name in ("M1", "M3", "M1P", "M3P", *OUTPUTS):
        topology.element(name)
    roles = cdu._roles_of(design, topology)
    corners = corners or corner_list.read_corners()
    if "tt" not in {corner.name for corner in corners}:
        raise HuntError("the buffer's quiescent current is held to its value at tt, so tt must be among the corners")
    tables = cdu.load_tables(corners, tables_root)
    units = cdu._units(design, topology, roles, tables)
    devices = cdu.devices_of(design, topology, roles, units)
    cc = {level: cdu.mim_farad(design.cc_um, level) for level in ("low", "nominal", "high")}
    result = Result(design, topology, devices, cc, dict(units), {})
    _analyse(result, tables, corners)
    return result


def _analyse(result, tables, corners):
    design = result.design
    budget = design.budget
    swing = design.swing
    runs = cdu.runs_of(design, corners, REPORT_CORNERS)
    solved = {}
    for corner, ibias in runs:
        cc = result.cc_farad[corner.cap]
        nominal = math.isclose(ibias, design.ibias)
        analysis = {"corner": corner.name, "ibias": ibias, "devices": {}, "levels": {}, "drive": {}, "checks": []}

        def check(figure, value, limit, margin):
            if nominal:
                result.checks.append(Check(corner.name, ibias, figure, value, limit, margin))
            analysis["checks"].append({"figure": figure, "value": value, "limit": limit, "margin": margin})

        def solved_at(z, sources=()):
            built = circuit(result.devices, result.topology, tables, corner, ibias, cc, z=z, sources=sources)
            try:
                built.solve(guess=solved.get(corner.name))
            except HuntError as error:
                raise HuntError(f"{corner.name} at IBIAS {ibias * 1e6:g} uA with Z at {z * 1e3:+.0f} mV: {error}") from None
            return built

        # sense of the loop, before the loop is closed
        total, slopes = check_sense(result.devices, result.topology, tables, corner, ibias, cc, guess=solved.get(corner.name))

        built = solved_at(0.0)
        solved.setdefault(corner.name, built.voltages)
        found = operating(built)
        found["sense_total"] = total
        found.update({f"sense {name}": slope for name, slope in slopes.items()})
        found.update(figures(built, budget))
        analysis["voltages"] = built.voltages
        analysis["figures"] = found
        for name, point in built.points.items():
            analysis["devices"][name] = {"vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "id": point.id,
                                         "gm": point.gm, "gds": point.gds, "gm_id": point.gm_id, "vdsat": point.vdsat,
                                         "cgs": point.cgs, "cgd": point.cgd, "cdb": point.cdb}
        for well in WELLS:
            bias = found[f"forward_{well}"]
            if bias > budget["forward_bias"]:
                raise HuntError(f"{corner.name}: the well {well} forward biases its sources by {bias:.3f} V, "
                                f"over the {budget['forward_bias']:g} V a well may take")

        check("follow", found["follow"], budget["follow"], budget["follow"] - abs(found["follow"]))
        check("beta", found["beta"], budget["beta"], found["beta"] - budget["beta"])
        check("rout_w", found["rout_w"], budget["rw"], budget["rw"] - found["rout_w"])
        check("phase_v", found["phase_v"], budget["phase_v"], budget["phase_v"] - abs(found["phase_v"]))
        check("supply_current", found["supply_current"], budget["supply_current"],
              budget["supply_current"] - found["supply_current"])
        for name, *_ in loads(budget):
            check(f"pm_w {name}", found[f"pm_{name}"], budget["phase_margin"], found[f"pm_{name}"] - budget["phase_margin"])

        # headroom with Z = W at the swing's ends
        for level in (-swing, 0.0, swing):
            at = built if level == 0.0 else solved_at(level)
            margins = saturation(at, result, budget)
            label = f"{level * 1e3:+.0f} mV"
            analysis["levels"][label] = {"follow": at.voltages["w"] - level, "margins": margins,
                                         "forward": forward_biases(at.voltages)}
            for name, margin in margins.items():
                check(f"saturation {name} {label}", at.points[name].vds, at.points[name].vdsat + budget["saturation_margin"],
                      margin)

        # drive: W sources, then sinks, the ratio times the quiescent current
        amps = budget["drive_ratio"] * found["iq"]
        for level in (-swing, 0.0, swing):
            for way, source in (("source", ("w", "agnd", amps)), ("sink", ("agnd", "w", amps))):
                label = f"drive {way} {level * 1e3:+.0f} mV"
                try:
                    error = solved_at(level, [source]).voltages["w"] - level
                except HuntError as failure:
                    # a drive the tables cannot hold is a miss by the whole budget, never a pass
                    analysis["drive"][label] = str(failure)
                    check(label, math.nan, budget["drive_error"], -budget["drive_error"])
                    continue
                analysis["drive"][label] = error
                check(label, error, budget["drive_error"], budget["drive_error"] - abs(error))
        result.analyses.append(analysis)

    # the output's quiescent current against its value at tt
    nominal = [entry for entry in result.analyses if math.isclose(entry["ibias"], design.ibias)]
    reference = next(entry for entry in nominal if entry["corner"] == "tt")["figures"]["iq"]
    for entry in nominal:
        iq = entry["figures"]["iq"]
        spread = iq / reference - 1
        entry["figures"]["iq_spread"] = spread
        result.checks.append(Check(entry["corner"], design.ibias, "quiescent spread", spread, budget["quiescent_spread"],
                                   budget["quiescent_spread"] - abs(spread)))


# BENCHES
BENCHES = {"op": ("benches/buffer_op.cir", False), "ac": ("benches/buffer_ac.cir", False),
           "drive": ("benches/buffer_drive.cir", False), "loop": ("benches/buffer_loop.cir", True),
           "step": ("benches/buffer_step.cir", False)}


def values_of(extra):
    return "-".join(f"{key}{value:g}" for key, value in extra.items()) or "plain"


def measure(result, jobs, folder, generator):
    """The buffer's own benches on RESULT's netlist, as cdu.measure runs them; tags carry the parameters' values."""
    return cdu.measure(result, jobs, folder, generator, BENCHES, PROBED, values_of)
