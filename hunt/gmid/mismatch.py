"""Pelgrom coefficients fitted to a fixed-seed Monte Carlo of device pairs on the kit's mismatch models."""

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hunt import kit
from hunt.gmid import raw, spice
from hunt.kit import HuntError

DECK = Path(__file__).parent / "decks" / "mismatch.cir"
FILE = "mismatch.json"
FORMAT = 1
COLUMNS = ("lengths", "avt_mv_um", "abeta_pct_um", "correlation")


@dataclass(frozen=True)
class Plan:
    lengths: tuple = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
    pairs: int = 250
    seed: int = 1
    width_um: float = 2 * kit.UNIT_FINGER_W_UM
    fingers: int = 2
    units: int = 1                    # instances in parallel on each side of a pair
    gate: tuple = (("nfet_01v8_lvt", 0.82), ("pfet_01v8_lvt", 0.53))    # |VGS| of each device type, see doc/gmid.md
    vds: float = 0.6

    def vgs(self, device):
        found = dict(self.gate)
        if device.name not in found:
            raise HuntError(f"the mismatch plan has no gate voltage for {device.name}")
        return found[device.name]


def _name(side, index, pair, unit):
    return f"x{side}{index}_{pair}_{unit}"


def deck(device, corner, plan, template=DECK):
    sign = device.sign
    devices, saves = [], ["save v(g) v(d)"]
    for index, length in enumerate(plan.lengths):
        for pair in range(plan.pairs):
            for side in "ab":
                for unit in range(plan.units):
                    name = _name(side, index, pair, unit)
                    devices.append(f"{name} d g 0 0 {device.model} w={plan.width_um:g} l={length:g} nf={plan.fingers}")
                    saves.append("save " + " ".join(f"@m.{name}.m{device.model}[{quantity}]" for quantity in ("id", "vth", "gm")))
    return Path(template).read_text().format(
        model=device.model, library=spice.library_line(f"{corner.process}_mm"), seed=plan.seed, temp=f"{corner.temp:g}",
        vgs=f"{sign * plan.vgs(device):g}", vds=f"{sign * plan.vds:g}", devices="\n".join(devices), saves="\n".join(saves))


def _reader(values, device):
    def vector(name, quantity):
        key = f"@m.{name}.m{device.model}[{quantity}]"
        for found in (key, f"i({key})", f"v({key})"):
            if found in values:
                return float(values[found][0])
        raise HuntError(f"the Monte Carlo run lacks {key}")
    return vector


def _pairs(values, device, plan, index, length):
    """Each pair's summed currents and gm and mean thresholds, side a and side b, at one length."""
    vector = _reader(values, device)
    for pair in range(plan.pairs):
        sides = []
        for side in "ab":
            names = [_name(side, index, pair, unit) for unit in range(plan.units)]
            sides.append((sum(vector(name, "id") for name in names), sum(abs(vector(name, "gm")) for name in names),
                          sum(vector(name, "vth") for name in names) / plan.units))
        if min(current for current, _, _ in sides) <= 0:
            raise HuntError(f"pair {pair} at L = {length} um does not conduct in the Monte Carlo run")
        yield sides


def fit(values, device, plan):
    """A_VT (mV um) and A_beta (% um) per length, for the difference of a pair, from the run's vectors."""
    avt, abeta, correlation, gm_id = [], [], [], []
    for index, length in enumerate(plan.lengths):
        area = math.sqrt(plan.units * plan.width_um * length)
        delta_vt, delta_beta, ratios = [], [], []
        for (current_a, gm_a, vth_a), (current_b, gm_b, vth_b) in _pairs(values, device, plan, index, length):
            mean = 0.5 * (current_a + current_b)
            ratio = 0.5 * (gm_a + gm_b) / mean
            delta_vt.append(vth_a - vth_b)

            # At equal VGS the current error is d(beta)/beta - gm/ID d(VT), so beta's part is what remains.
            delta_beta.append((current_a - current_b) / mean + ratio * (vth_a - vth_b))
            ratios.append(ratio)
        avt.append(1e3 * float(np.std(delta_vt, ddof=1)) * area)
        abeta.append(1e2 * float(np.std(delta_beta, ddof=1)) * area)
        correlation.append(float(np.corrcoef(delta_vt, delta_beta)[0, 1]))
        gm_id.append(float(np.mean(ratios)))
    return {"lengths": list(plan.lengths), "avt_mv_um": avt, "abeta_pct_um": abeta, "correlation": correlation, "gm_id": gm_id}


def spreads(values, device, plan):
    """Sigma of the relative current and gm differences of the pairs at each length, with the mean current."""
    found = []
    for index, length in enumerate(plan.lengths):
        currents, gms, means = [], [], []
        for (current_a, gm_a, _), (current_b, gm_b, _) in _pairs(values, device, plan, index, length):
            currents.append((current_a - current_b) / (0.5 * (current_a + current_b)))
            gms.append((gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
            means.append(0.5 * (current_a + current_b))
        found.append({"l": length, "current": float(np.std(currents, ddof=1)), "gm": float(np.std(gms, ddof=1)),
                      "id": float(np.mean(means))})
    return found


def bias_point(values, device):
    """The gate and drain voltages the run applied, source-referred and signed as on the nodes."""
    point = {}
    for node in ("g", "d"):
        name = next((key for key in (f"v({node})", node) if key in values), None)
        if name is None:
            raise HuntError(f"the Monte Carlo run lacks v({node}), so its bias point is unknown")
        point[f"v{node}s"] = round(float(values[name][0]), 6)
    return point


def _run(device, corner, plan, folder, template):
    spice.run(deck(device, corner, plan, template), folder, "mismatch")
    values = raw.read(Path(folder) / "mismatch.raw")[0]
    (Path(folder) / "mismatch.raw").unlink()
    return values


def monte_carlo(device, corner, plan, folder, template=DECK):
    """Run the pairs of one device and return its fit, with the run's conditions. Returns (fit, seconds)."""
    start = time.monotonic()
    values = _run(device, corner, plan, Path(folder) / "run" / f"mismatch-{device.name}", template)
    result = fit(values, device, plan)
    result.update(corner=corner.name, section=f"{corner.process}_mm", temp=corner.temp, seed=plan.seed,
                  pairs=plan.pairs, width_um=plan.width_um, fingers=plan.fingers, **bias_point(values, device))
    return result, time.monotonic() - start


def pair_spreads(device, corner, plan, folder, template=DECK):
    """The current and gm spreads of the plan's pairs, by a Monte Carlo run of their own."""
    return spreads(_run(device, corner, plan, folder, template), device, plan)


def save(path, fits):
    data = {"format": FORMAT, "generator": "hunt tables", "devices": fits}
    partial = Path(path).with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)


class Mismatch:
    def __init__(self, path, data):
        self.path = path
        self.devices = data["devices"]

    def _device(self, device):
        name = kit.device_type(device).name
        if name not in self.devices:
            raise HuntError(f"{self.path} has no mismatch fit for {name}")
        return self.devices[name]

    def coefficients(self, device, l):
        """(A_VT in mV um, A_beta in % um, their correlation) of a pair's difference at L, between the fitted lengths."""
        entry = self._device(device)
        lengths = entry["lengths"]
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            raise HuntError(f"L = {l:g} um is outside the mismatch fit ({lengths[0]:g} to {lengths[-1]:g} um)")
        return tuple(float(np.interp(l, lengths, entry[key])) for key in ("avt_mv_um", "abeta_pct_um", "correlation"))

    def spread(self, device, w_um, l, slope):
        """Sigma of the relative difference of a figure of a pair of W x L devices at equal VGS.

        SLOPE is the figure's logarithmic slope against VGS (1/V): gm/ID for the drain current, d(ln gm)/dVGS
        for gm. The figure moves by d(beta)/beta - SLOPE dVT."""
        if not w_um > 0 or not math.isfinite(slope):
            raise HuntError(f"W must be positive and the slope finite, not {w_um:g} um and {slope:g} /V")
        avt, abeta, correlation = self.coefficients(device, l)
        vt, beta = 1e-3 * avt * slope, 1e-2 * abeta

        # The kit draws one threshold shift a device, and the mobility follows it, so the two parts
        # are correlated and cancel in part.
        variance = vt * vt + beta * beta - 2 * correlation * vt * beta
        return math.sqrt(max(variance, 0.0)) / math.sqrt(w_um * l)

    def current_ratio(self, device, w_um, l, gm_id):
        """Sigma of the DC current ratio of a mirror pair at GM_ID."""
        if not gm_id > 0:
            raise HuntError(f"gm/ID must be positive, not {gm_id:g} /V")
        return self.spread(device, w_um, l, gm_id)

    def gm_ratio(self, device, w_um, l, slope):
        """Sigma of the gm ratio of a mirror pair, whose gm rises by SLOPE = d(ln gm)/dVGS."""
        return self.spread(device, w_um, l, slope)

    def sigma_vgs(self, device, w_um, l, gm_id):
        """Sigma of the VGS difference (V) of a pair of W x L devices carrying equal currents at GM_ID."""
        return self.current_ratio(device, w_um, l, gm_id) / gm_id


def load(root):
    path = Path(root) / FILE
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise HuntError(f"{path}: cannot read the mismatch fit ({error.strerror}); build it with 'make tables'") from None
    except json.JSONDecodeError as error:
        raise HuntError(f"{path}: garbled mismatch fit ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("devices"), dict):
        raise HuntError(f"{path}: garbled mismatch fit (format {FORMAT} expected)")
    for name, entry in data["devices"].items():
        _check(path, name, entry)
    return Mismatch(path, data)


def _check(path, name, entry):
    def refuse(problem):
        raise HuntError(f"{path}: garbled mismatch fit for {name} ({problem})")

    if not isinstance(entry, dict):
        refuse(f"a table expected, not {json.dumps(entry)}")

    # Columns
    for key in COLUMNS:
        column = entry.get(key)
        if not isinstance(column, list) or not column:
            refuse(f"{key} must be a list of numbers, not {json.dumps(column)}")
        if len(column) != len(entry["lengths"]):
            refuse(f"{key} has {len(column)} entries against {len(entry['lengths'])} lengths")

        # json reads NaN and Infinity as floats, and a bool is an int to Python.
        for index, value in enumerate(column):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                refuse(f"{key}[{index}] is {json.dumps(value)}, not a finite number")

    # Values
    lengths = entry["lengths"]
    if lengths[0] <= 0 or any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        refuse(f"lengths must be positive and strictly increasing, not {lengths}")
    for index, value in enumerate(entry["avt_mv_um"]):
        if value <= 0:
            refuse(f"avt_mv_um[{index}] is {value:g}, and a threshold spread must be above zero")
    for index, value in enumerate(entry["abeta_pct_um"]):
        if value < 0:
            refuse(f"abeta_pct_um[{index}] is {value:g}, below zero")
    for index, value in enumerate(entry["correlation"]):
        if not -1 <= value <= 1:
            refuse(f"correlation[{index}] is {value:g}, outside -1 to +1")
