"""Reading a block's design file: roles, targets, bias and budget."""

from dataclasses import dataclass, field
from pathlib import Path

from hunt import kit
from hunt.kit import HuntError
from hunt.reading import read, take
from hunt.sizer import window

TOP_KEYS = {"block", "topology", "roles", "budget"}
BLOCK_KEYS = {   # required, then optional, per block
    "cdu": ({"ibias", "cc_um", "input_range", "input_capacitance"}, {"report_ibias", "mismatch_corners", "window"}),
    "buffer": ({"ibias", "cc_um", "swing"}, {"report_ibias"}),
    "biasgen": ({"output_drop", "resistors"}, set()),
}
ROLE_KEYS = {"device", "l", "fingers", "gm_id", "members", "units", "well", "matched", "saturated", "off"}
RESISTOR_KEYS = {"w", "l"}
BUDGETS = {
    "cdu": {"supply_share", "alpha_low", "alpha_high", "matched_drains_mv", "saturation_margin", "loop_gain", "bandwidth", "rin",
            "rz", "cz", "vin_offset", "agnd_current", "replica_fraction", "phase_margin"},
    "buffer": {"saturation_margin", "follow", "beta", "load", "rw", "quiescent_spread", "drive_ratio", "drive_error",
               "phase_margin", "series_r", "series_c", "forward_bias", "supply_current", "phase_v"},
    "biasgen": {"iout_low", "iout_high", "supply_current", "saturation_margin", "on_density", "off_current",
                "startup_current"},
}


@dataclass
class Role:
    name: str
    device: kit.DeviceType
    l: float
    fingers: int = 2
    gm_id: float = None
    members: dict = field(default_factory=dict)     # device -> current in IBIAS
    units: dict = field(default_factory=dict)       # symbol suffix -> unit count
    well: str = None
    matched: list = field(default_factory=list)     # (sink, copy) names
    saturated: bool = True
    off: bool = False                               # must be off at the operating point (a start-up injector)


@dataclass
class Design:
    path: Path
    block: str
    topology: Path
    roles: dict
    budget: dict
    ibias: float = None
    report_ibias: list = field(default_factory=list)
    input_range: float = None
    input_capacitance: float = None
    cc_um: float = None
    mismatch_corners: list = None    # where the matched area must fit the alpha window; every corner when None
    swing: float = None              # V, the level of Z and W either side of AGND where the buffer is checked
    output_drop: float = None        # V below VDD where a generator's output is held
    resistors: dict = field(default_factory=dict)   # name -> {"w": um, "l": um}
    window: object = None            # the bias window's parameters (hunt.sizer.window.Parameters)


def load(path):
    path = Path(path)
    data = read(path, "design file")
    where = str(path)
    block = take(data, "block", str, where)
    if block not in BLOCK_KEYS:
        raise HuntError(f"{where}: the sizer knows the blocks {', '.join(BLOCK_KEYS)}, not '{block}'")
    required, optional = BLOCK_KEYS[block]
    _known(data, TOP_KEYS | required | optional, where)
    topology = Path(take(data, "topology", str, where))
    roles_table = take(data, "roles", dict, where)
    if not roles_table:
        raise HuntError(f"{where}: no roles")
    roles = {name: _role(name, entry, where) for name, entry in roles_table.items()}
    budget_table = take(data, "budget", dict, where)
    keys = BUDGETS[block]
    _known(budget_table, keys, f"{where} [budget]")
    missing = sorted(keys - set(budget_table))
    if missing:
        raise HuntError(f"{where} [budget] has no {', '.join(missing)}")
    budget = {}
    for key in keys:
        value = budget_table[key]
        if not _number(value):
            raise HuntError(f"{where} [budget]: '{key}' must be a number, not {value!r}")
        budget[key] = float(value)
    design = Design(path, block, topology, roles, budget)

    # block figures
    for key in sorted(required - {"resistors"}):
        setattr(design, key, _positive(data, key, where))
    report = data.get("report_ibias", [])
    if not isinstance(report, list) or not all(_number(value) and value > 0 for value in report):
        raise HuntError(f"{where}: 'report_ibias' must be a list of positive currents")
    design.report_ibias = [float(value) for value in report]
    mismatch_corners = data.get("mismatch_corners")
    if mismatch_corners is not None and (not isinstance(mismatch_corners, list) or not mismatch_corners
                                         or not all(isinstance(name, str) for name in mismatch_corners)):
        raise HuntError(f"{where}: 'mismatch_corners' must be a list of corner names")
    design.mismatch_corners = mismatch_corners
    if "window" in data:
        design.window = window.parameters(data["window"], where)
    if "resistors" in required:
        table = take(data, "resistors", dict, where)
        if not table:
            raise HuntError(f"{where}: no resistors")
        design.resistors = {name: _resistor(name, entry, where) for name, entry in table.items()}
    return design


def _resistor(name, entry, where):
    where = f"{where} [resistors.{name}]"
    _entry(entry, RESISTOR_KEYS, where)
    sizes = {key: _positive(entry, key, where) for key in sorted(RESISTOR_KEYS)}
    if sizes["w"] < kit.MIN_W_UM - 1e-9:
        raise HuntError(f"{where}: w = {sizes['w']} um is below the kit's {kit.MIN_W_UM} um")
    return sizes


def _role(name, entry, where):
    where = f"{where} [roles.{name}]"
    _entry(entry, ROLE_KEYS, where)
    device = kit.device_type(take(entry, "device", str, where))
    l = take(entry, "l", float, where)
    kit.check_size(kit.UNIT_FINGER_W_UM, l)
    role = Role(name, device, l)
    if "fingers" in entry:
        role.fingers = take(entry, "fingers", int, where)
        if role.fingers not in (1, 2):
            raise HuntError(f"{where}: a unit has 1 or 2 fingers, not {role.fingers}")
    if "gm_id" in entry:
        role.gm_id = take(entry, "gm_id", float, where)
        if not 1.0 <= role.gm_id <= 40.0:
            raise HuntError(f"{where}: gm_id = {role.gm_id} /V is not a gm/ID a device can run at")
    for key, kind in (("members", float), ("units", int)):
        table = entry.get(key, {})
        if not isinstance(table, dict):
            raise HuntError(f"{where}: '{key}' must be a table")
        for member, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float) if kind is float else int) or value <= 0:
                raise HuntError(f"{where}: {key} of {member} must be a positive {'number' if kind is float else 'whole number'}, not {value!r}")
            getattr(role, key)[member] = kind(value)
    if "well" in entry:
        role.well = take(entry, "well", str, where)
    for flag in ("saturated", "off"):
        if flag in entry:
            setattr(role, flag, entry[flag])
            if not isinstance(entry[flag], bool):
                raise HuntError(f"{where}: '{flag}' must be true or false")
    for pair in entry.get("matched", []):
        if not isinstance(pair, str) or pair.count(":") != 1:
            raise HuntError(f"{where}: a matched pair is written 'SINK:COPY', not {pair!r}")
        role.matched.append(tuple(pair.split(":")))
    if role.members and role.gm_id is None:
        raise HuntError(f"{where}: a family with members needs the gm_id that sets its unit current")
    return role


def _entry(entry, keys, where):
    if not isinstance(entry, dict):
        raise HuntError(f"{where} must be a table")
    _known(entry, keys, where)


def _known(table, keys, where):
    unknown = sorted(set(table) - keys)
    if unknown:
        raise HuntError(f"{where}: unknown key {', '.join(unknown)}")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _positive(data, key, where):
    if key not in data:
        raise HuntError(f"{where} has no '{key}'")
    value = data[key]
    if not _number(value) or not value > 0:
        raise HuntError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)
