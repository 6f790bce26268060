import json

import numpy as np

from hunt.gmid import sweep

AXES = {"l": np.array([0.5, 1.0, 2.0]), "vsb": np.array([-0.2, 0.0, 0.4]),
        "vds": np.array([0.0, 0.3, 0.6]), "vgs": np.array([0.0, 0.3, 0.6, 0.9])}


def values(scale=1.0):
    """Quantities that the interpolation reproduces exactly: exponential in VGS and VSB, 1/L, linear in VDS below 0.3 V."""
    l, vsb, vds, vgs = np.meshgrid(AXES["l"], AXES["vsb"], AXES["vds"], AXES["vgs"], indexing="ij")
    current = scale * 1e-6 * np.exp(5 * vgs - 2 * vsb) * np.minimum(vds / 0.3, 1.0) / l
    return {"id": current, "gm": 5 * current, "gds": 0.01 * current + 1e-9, "gmb": current, "vth": 0.4 + 0.1 * vsb,
            "cgg": 1e-15 * l, "cgs": 0.7e-15 * l, "cgd": 0.1e-15 + 0 * l, "cdd": 0.2e-15 + 0 * l,
            "ibs": 1e-15 * np.exp(-20 * vsb) + 0 * l, "ibd": 1e-15 * np.exp(-20 * (vsb + vds)) + 0 * l}


def write(root, corner, device="nfet_01v8_lvt", scale=1.0, meta=None, drop=()):
    path = root / corner / f"{device}.npz"
    data = {"format": sweep.FORMAT, "device": device, "model": f"sky130_fd_pr__{device}", "corner": corner,
            "process": "tt", "temp": 27.0, "library": "synthetic", "finger_um": 2.0, "fingers": 2, "generator": "test"}
    data.update(meta or {})
    tables = {name: array.astype(np.float32) for name, array in values(scale).items() if name not in drop}
    sweep.save(path, data, AXES, tables)
    return path


def meta_json(path):
    with np.load(path) as data:
        return json.loads(str(data["meta"]))
