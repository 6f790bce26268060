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


@dataclass(frozen=True)
class Plan:
    lengths: tuple = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
    pairs: int = 250
    seed: int = 1
    width_um: float = 2 * kit.UNIT_FINGER_W_UM
    fingers: int = 2
    vgs: float = 0.9                  # strong inversion at every length, so that beta shows
    vds: float = 0.6


def deck(device, corner, plan, template=DECK):
    sign = device.sign
    devices, saves = [], []
    for index, length in enumerate(plan.lengths):
        for pair in range(plan.pairs):
            for side in "ab":
                name = f"x{side}{index}_{pair}"
                devices.append(f"{name} d g 0 0 {device.model} w={plan.width_um:g} l={length:g} nf={plan.fingers}")
                saves.append("save " + " ".join(f"@m.{name}.m{device.model}[{quantity}]" for quantity in ("id", "vth", "gm")))
    return Path(template).read_text().format(
        model=device.model, library=spice.library_line(f"{corner.process}_mm"), seed=plan.seed, temp=f"{corner.temp:g}",
        vgs=f"{sign * plan.vgs:g}", vds=f"{sign * plan.vds:g}", devices="\n".join(devices), saves="\n".join(saves))


def fit(values, device, plan):
    """A_VT (mV um) and A_beta (% um) per length, for the difference of a pair, from the run's vectors."""
    def vector(side, index, pair, quantity):
        key = f"@m.x{side}{index}_{pair}.m{device.model}[{quantity}]"
        for name in (key, f"i({key})", f"v({key})"):
            if name in values:
                return float(values[name][0])
        raise HuntError(f"the Monte Carlo run lacks {key}")

    avt, abeta, correlation, gm_id = [], [], [], []
    for index, length in enumerate(plan.lengths):
        area = math.sqrt(plan.width_um * length)
        delta_vt, delta_beta, ratios = [], [], []
        for pair in range(plan.pairs):
            current = [vector(side, index, pair, "id") for side in "ab"]
            vth = [vector(side, index, pair, "vth") for side in "ab"]
            gm = [vector(side, index, pair, "gm") for side in "ab"]
            if min(current) <= 0:
                raise HuntError(f"pair {pair} at L = {length} um does not conduct in the Monte Carlo run")
            mean = 0.5 * (current[0] + current[1])
            ratio = 0.5 * (gm[0] + gm[1]) / mean
            delta_vt.append(vth[0] - vth[1])

            # At equal VGS the current error is d(beta)/beta - gm/ID d(VT), so beta's part is what remains.
            delta_beta.append((current[0] - current[1]) / mean + ratio * (vth[0] - vth[1]))
            ratios.append(ratio)
        avt.append(1e3 * float(np.std(delta_vt, ddof=1)) * area)
        abeta.append(1e2 * float(np.std(delta_beta, ddof=1)) * area)
        correlation.append(float(np.corrcoef(delta_vt, delta_beta)[0, 1]))
        gm_id.append(float(np.mean(ratios)))
    return {"lengths": list(plan.lengths), "avt_mv_um": avt, "abeta_pct_um": abeta, "correlation": correlation, "gm_id": gm_id}


def monte_carlo(device, corner, plan, folder, template=DECK):
    """Run the pairs of one device and return its fit, with the run's conditions. Returns (fit, seconds)."""
    start = time.monotonic()
    run_folder = Path(folder) / "run" / f"mismatch-{device.name}"
    spice.run(deck(device, corner, plan, template), run_folder, "mismatch")
    plots = raw.read(run_folder / "mismatch.raw")
    result = fit(plots[0], device, plan)
    result.update(corner=corner.name, section=f"{corner.process}_mm", temp=corner.temp, seed=plan.seed,
                  pairs=plan.pairs, width_um=plan.width_um, fingers=plan.fingers, vgs=plan.vgs, vds=plan.vds)
    (run_folder / "mismatch.raw").unlink()
    return result, time.monotonic() - start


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

    def sigma_vgs(self, device, w_um, l, gm_id):
        """Sigma of the VGS difference (V) of a pair of W x L devices carrying equal currents at GM_ID."""
        if not (w_um > 0 and gm_id > 0):
            raise HuntError(f"W and gm/ID must be positive, not {w_um:g} um and {gm_id:g} /V")
        avt, abeta, correlation = self.coefficients(device, l)
        vt, beta = 1e-3 * avt, 1e-2 * abeta / gm_id

        # The kit draws one threshold shift a device, and the pfet's mobility follows it, so the two parts
        # are correlated and cancel in part: dVGS = dVT - (dbeta/beta) / (gm/ID).
        variance = vt * vt + beta * beta - 2 * correlation * vt * beta
        return math.sqrt(max(variance, 0.0)) / math.sqrt(w_um * l)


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
        columns = [entry.get(key) for key in ("lengths", "avt_mv_um", "abeta_pct_um", "correlation")]
        if not all(isinstance(column, list) and len(column) == len(columns[0]) > 0 for column in columns):
            raise HuntError(f"{path}: garbled mismatch fit for {name}")
    return Mismatch(path, data)
