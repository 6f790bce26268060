"""Operating point and small-signal response of a sized circuit, from the gm/ID tables."""

from dataclasses import dataclass, field

import numpy as np

from hunt.kit import HuntError

GMIN_STEPS = (1e-4, 1e-6, 1e-8, 1e-10, 1e-12)
ITERATIONS = 200        # Newton steps per gmin step, a count and not a time
MAX_STEP = 0.1          # V per Newton step
TOLERANCE_V = 1e-9
TOLERANCE_A = 1e-12
STEP = 1e-5          # V, for the slopes of the interpolated current


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    table: object       # the gm/ID table of this device type at this corner
    l: float
    scale: float        # drawn width over the table's width
    offset: float = 0.0         # V added to the source-referred VGS, as a threshold mismatch would take it away
    vds_held: float = None      # V, a source-referred VDS that the current sees in place of the real one

    @property
    def sign(self):
        return 1 if self.table.device.startswith("nfet") else -1


@dataclass
class Point:
    """A transistor at the operating point, in its own source-referred magnitudes."""
    name: str
    drain: str          # the terminal acting as drain (the other one if the device conducts backwards)
    source: str
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    ibs: float = 0.0    # junction currents, positive when forward biased
    ibd: float = 0.0
    gbs: float = 0.0    # their conductances, bulk to source and bulk to drain
    gbd: float = 0.0

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def vdsat(self):
        """Saturation voltage taken as 2 ID / gm, the gm/ID designer's V*."""
        return 2.0 / self.gm_id


@dataclass
class Circuit:
    transistors: list
    capacitors: list = field(default_factory=list)     # (name, node, node, farad)
    fixed: dict = field(default_factory=dict)           # node -> volts
    sources: list = field(default_factory=list)         # (plus, minus, amps), current leaves plus
    resistors: list = field(default_factory=list)       # (name, node, node, ohms)

    def __post_init__(self):
        names = set(self.fixed)
        for transistor in self.transistors:
            names.update((transistor.drain, transistor.gate, transistor.source, transistor.bulk))
        for _, first, second, _ in self.capacitors:
            names.update((first, second))
        for plus, minus, _ in self.sources:
            names.update((plus, minus))
        for name, first, second, ohms in self.resistors:
            if not ohms > 0:
                raise HuntError(f"resistor {name} has {ohms} ohm; a resistor is positive")
            names.update((first, second))
        self.nodes = sorted(names)
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.free = [node for node in self.nodes if node not in self.fixed]
        self.free_index = {node: position for position, node in enumerate(self.free)}

    # OPERATING POINT
    def solve(self, guess=None):
        voltages = np.zeros(len(self.nodes))
        for node, value in self.fixed.items():
            voltages[self.index[node]] = value
        if guess:
            for node, value in guess.items():
                if node in self.free_index:
                    voltages[self.index[node]] = value
        free = np.array([self.index[node] for node in self.free], dtype=int)
        steps = GMIN_STEPS
        if guess and self._newton(voltages, free, GMIN_STEPS[-1], MAX_STEP):
            steps = ()
        for gmin in steps:
            # a smaller step limit breaks the rare cycle of a loop of high gain
            for limit in (MAX_STEP, MAX_STEP / 10, MAX_STEP / 100):
                if self._newton(voltages, free, gmin, limit):
                    break
            else:
                raise HuntError(f"no operating point: Newton did not settle within {ITERATIONS} steps at gmin {gmin:g} S")
        self.voltages = {node: float(voltages[self.index[node]]) for node in self.nodes}
        self.points = self._points(voltages)
        return self.voltages

    def _newton(self, voltages, free, gmin, limit):
        if not len(free):
            return True
        start = voltages.copy()
        for _ in range(ITERATIONS):
            currents, jacobian = self._kcl(voltages)
            residual = currents[free] + gmin * voltages[free]
            matrix = jacobian[np.ix_(free, free)] + gmin * np.eye(len(free))
            try:
                step = np.linalg.solve(matrix, -residual)
            except np.linalg.LinAlgError:
                raise HuntError("the operating point has a singular node matrix (a floating node?)") from None
            largest = np.max(np.abs(step))
            if largest > limit:
                step *= limit / largest
            voltages[free] += step
            if largest < TOLERANCE_V and np.max(np.abs(residual)) < TOLERANCE_A:
                return True
        voltages[:] = start
        return False

    def offset_slope(self, name, node, step=1e-3):
        """d(current into NODE) / dV for a gate offset of transistor NAME, on the linearised circuit at the solved point.

        A gate at the table's top edge (a device with its gate on VDD) is stepped from below only."""
        transistor = next((found for found in self.transistors if found.name == name), None)
        if transistor is None:
            raise HuntError(f"no transistor {name} in the circuit")
        voltages = np.array([self.voltages[node_name] for node_name in self.nodes])
        offsets = (step, -step)
        if self.points[name].vgs + step > transistor.table.axes["vgs"][-1] - STEP:
            offsets = (0.0, -step)
        shifted = []
        try:
            for offset in offsets:
                transistor.offset = offset
                shifted.append(self._kcl(voltages)[0])
        finally:
            transistor.offset = 0.0
        direct = (shifted[0] - shifted[1]) / (offsets[0] - offsets[1])
        _, jacobian = self._kcl(voltages)
        free = np.array([self.index[free_node] for free_node in self.free], dtype=int)
        moved = np.zeros(len(self.nodes))
        if len(free):
            moved[free] = np.linalg.solve(jacobian[np.ix_(free, free)], -direct[free])
        row = self.index[node]
        return -float(direct[row] + jacobian[row] @ moved)

    def current_into(self, node):
        """DC current that flows out of the circuit into an ideal source holding NODE."""
        voltages = np.array([self.voltages[name] for name in self.nodes])
        currents, _ = self._kcl(voltages)
        return -float(currents[self.index[node]])

    def _terminals(self, voltages):
        rows = []
        for transistor in self.transistors:
            sign = transistor.sign
            drain, source = transistor.drain, transistor.source
            vd, vs = voltages[self.index[drain]], voltages[self.index[source]]
            if sign * (vd - vs) < 0:
                drain, source = source, drain
            rows.append((transistor, drain, source))
        return rows

    def _kcl(self, voltages):
        size = len(self.nodes)
        currents = np.zeros(size)
        jacobian = np.zeros((size, size))
        for transistor, drain, source, figures, junctions in self._evaluate(voltages):
            current, gm, gds, gmb = figures
            d, g, s, b = (self.index[node] for node in (drain, transistor.gate, source, transistor.bulk))
            _branch(currents, jacobian, d, s, transistor.sign * current,
                    ((g, gm), (d, gds), (s, -gm - gds - gmb), (b, gmb)))

            # each junction's forward current leaves the bulk of an nfet and enters the bulk of a pfet
            for terminal, (value, slope_gs, slope_ds, slope_sb) in zip((s, d), junctions):
                _branch(currents, jacobian, b, terminal, transistor.sign * value,
                        ((g, slope_gs), (d, slope_ds), (s, -slope_gs - slope_ds + slope_sb), (b, -slope_sb)))
        for plus, minus, amps in self.sources:
            currents[self.index[plus]] += amps
            currents[self.index[minus]] -= amps
        for _, first, second, ohms in self.resistors:
            a, b = self.index[first], self.index[second]
            flow = (voltages[a] - voltages[b]) / ohms
            currents[a] += flow
            currents[b] -= flow
            _stamp(jacobian, a, b, 1 / ohms)
        return currents, jacobian

    def _biases(self, transistor, drain, source, voltages):
        sign = transistor.sign
        vg, vd = voltages[self.index[transistor.gate]], voltages[self.index[drain]]
        vs, vb = voltages[self.index[source]], voltages[self.index[transistor.bulk]]
        vds = sign * (vd - vs) if transistor.vds_held is None else transistor.vds_held
        return sign * (vg - vs) + transistor.offset, vds, sign * (vs - vb)

    def _evaluate(self, voltages):
        """Current and its slopes for every transistor, clipped into its table.

        The slopes are differences of the interpolated current rather than the tables' gm, gds and gmb, because
        Newton diverges in a loop of high gain when its Jacobian and its residual disagree."""
        rows = self._terminals(voltages)
        groups = {}
        for position, (transistor, drain, source) in enumerate(rows):
            groups.setdefault(id(transistor.table), []).append(position)
        results = [None] * len(rows)
        for positions in groups.values():
            table = rows[positions[0]][0].table
            axes = table.axes
            points = []
            for position in positions:
                transistor, drain, source = rows[position]
                vgs, vds, vsb = self._biases(transistor, drain, source, voltages)
                points.append((transistor.l, *(float(np.clip(value, axes[axis][0], axes[axis][-1] - STEP))
                                               for value, axis in ((vgs, "vgs"), (vds, "vds"), (vsb, "vsb")))))
            points = np.array(points)
            shifted = np.repeat(points[:, None, :], 4, axis=1)
            for column in (1, 2, 3):
                shifted[:, column, column] += STEP
            flat = shifted.reshape(-1, 4)
            values = table.lookup("id", flat[:, 0], flat[:, 1], flat[:, 2], flat[:, 3]).reshape(-1, 4)
            junctions = [table.lookup(name, flat[:, 0], flat[:, 1], flat[:, 2], flat[:, 3]).reshape(-1, 4)
                         for name in ("ibs", "ibd")]
            for row, position in enumerate(positions):
                transistor, drain, source = rows[position]
                scaled = [tuple(transistor.scale * value for value in
                                (found[row, 0], *((found[row, 1:] - found[row, 0]) / STEP))) for found in junctions]
                current = values[row, 0]
                gm, gds, slope_vsb = (values[row, 1:] - current) / STEP
                if transistor.vds_held is not None:
                    gds = 0.0
                below = self._biases(transistor, drain, source, voltages)[0] - axes["vgs"][0]
                if below < 0 and current > 0:
                    # a device turned off past the table's VGS = 0 keeps the subthreshold slope it has there
                    factor = np.exp(below * gm / current)
                    current, gm, gds, slope_vsb = (factor * value for value in (current, gm, gds, slope_vsb))
                results[position] = (transistor, drain, source,
                                     tuple(transistor.scale * value for value in (current, gm, gds, -slope_vsb)), scaled)
        return results

    def _points(self, voltages):
        points = {}
        for transistor, drain, source in self._terminals(voltages):
            vgs, vds, vsb = self._biases(transistor, drain, source, voltages)
            table = transistor.table
            off = min(vgs - table.axes["vgs"][0], 0.0)
            for axis, value in (("vgs", vgs - off), ("vds", vds), ("vsb", vsb)):
                low, high = table.axes[axis][0], table.axes[axis][-1]
                if not low - 1e-9 <= value <= high + 1e-9:
                    raise HuntError(f"{transistor.name} at {table.corner}: {axis.upper()} = {value:.3f} V is outside the "
                                    f"table ({low:g} to {high:g} V)")
            value = {name: transistor.scale * table.lookup(name, transistor.l, vgs - off, vds, vsb)
                     for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "ibs", "ibd")}
            clipped = min(vsb, table.axes["vsb"][-1] - STEP)
            for name in ("ibs", "ibd"):
                shifted = transistor.scale * table.lookup(name, transistor.l, vgs - off, vds, clipped + STEP)
                value[f"slope_{name}"] = (shifted - transistor.scale * table.lookup(name, transistor.l, vgs - off, vds,
                                                                                    clipped)) / STEP
            if off < 0 and value["id"] > 0:
                factor = np.exp(off * value["gm"] / value["id"])
                for name in ("id", "gm", "gds", "gmb"):
                    value[name] *= factor
            junction = max(value["cdd"] - value["cgd"], 0.0)
            points[transistor.name] = Point(transistor.name, drain, source, vgs, vds, vsb, value["id"], value["gm"],
                                            value["gds"], value["gmb"], value["cgs"], value["cgd"],
                                            max(value["cgg"] - value["cgs"] - value["cgd"], 0.0), junction, junction,
                                            value["ibs"], value["ibd"], max(-value["slope_ibs"], 0.0),
                                            max(-value["slope_ibd"], 0.0))
        return points

    # SMALL SIGNAL
    def ac(self, frequencies, injections=None, probes=None, split=None, capacitors=(), release=(), resistors=()):
        """Node voltages (and probe currents) for AC currents injected into nodes.

        split moves one terminal of a transistor onto a node of its own ({name: (node, new node)}), and probes are
        ideal voltage sources (plus, minus, volts) that join such nodes again, so that a loop can be broken without
        moving the operating point. A released node is held at DC and free at AC, and the extra resistors and
        capacitors are AC loads only. Returns (voltages by node, currents of the probes) over the frequencies."""
        injections = injections or {}
        probes = probes or []
        split = split or {}
        index = dict(self.free_index)
        for node in release:
            index.setdefault(node, len(index))
        for _, new in split.values():
            index.setdefault(new, len(index))
        nodes = len(index)
        size = nodes + len(probes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        transistors = {transistor.name: transistor for transistor in self.transistors}
        for name, point in self.points.items():
            transistor = transistors[name]
            terminals = [point.drain, transistor.gate, point.source, transistor.bulk]
            if name in split:
                old, new = split[name]
                terminals = [new if node == old else node for node in terminals]
            d, g, s, b = (index.get(node) for node in terminals)
            for row, direction in ((d, 1.0), (s, -1.0)):
                if row is None:
                    continue
                for column, value in ((g, point.gm), (d, point.gds), (s, -point.gm - point.gds - point.gmb),
                                      (b, point.gmb)):
                    if column is not None:
                        conductance[row, column] += direction * value
            for first, second, value in ((g, s, point.cgs), (g, d, point.cgd), (g, b, point.cgb), (d, b, point.cdb),
                                         (s, b, point.csb)):
                _stamp(capacitance, first, second, value)
            _stamp(conductance, b, s, point.gbs)
            _stamp(conductance, b, d, point.gbd)
        for _, first, second, value in (*self.capacitors, *capacitors):
            _stamp(capacitance, index.get(first), index.get(second), value)
        for _, first, second, ohms in (*self.resistors, *resistors):
            _stamp(conductance, index.get(first), index.get(second), 1 / ohms)
        excitation = np.zeros(size, dtype=complex)
        for node, amps in injections.items():
            excitation[index[node]] += amps
        for position, (plus, minus, volts) in enumerate(probes):
            branch = nodes + position
            for node, direction in ((plus, 1.0), (minus, -1.0)):
                row = index.get(node)
                if row is not None:
                    conductance[row, branch] += direction
                    conductance[branch, row] += direction
            excitation[branch] = volts
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        solutions = np.empty((len(frequencies), size), dtype=complex)
        for position, frequency in enumerate(frequencies):
            matrix = conductance + 2j * np.pi * frequency * capacitance
            solutions[position] = np.linalg.solve(matrix, excitation)
        voltages = {node: solutions[:, position] for node, position in index.items()}
        for node in self.fixed:
            voltages.setdefault(node, np.zeros(len(frequencies), dtype=complex))
        return voltages, solutions[:, nodes:]


def _branch(currents, jacobian, leaving, entering, flow, slopes):
    """A current FLOW from node LEAVING to node ENTERING, with its slope against each (node, slope) of SLOPES."""
    currents[leaving] += flow
    currents[entering] -= flow
    for row, direction in ((leaving, 1.0), (entering, -1.0)):
        for column, slope in slopes:
            jacobian[row, column] += direction * slope


def _stamp(matrix, first, second, value):
    if first is not None:
        matrix[first, first] += value
    if second is not None:
        matrix[second, second] += value
    if first is not None and second is not None:
        matrix[first, second] -= value
        matrix[second, first] -= value
