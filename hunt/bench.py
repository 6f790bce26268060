"""Testbench runs: a deck of benches/ at one corner, with the kit, the netlists and the figures it prints."""

import math
import re
from pathlib import Path

from hunt.gmid import corners, spice
from hunt.kit import HuntError

RESCAP = {"low": "low", "nominal": "typical", "high": "high"}      # rescap/res_*__cap_*.spice

# A device of N units is written as instances X<NAME>_1 to X<NAME>_N, so a deck cannot name every unit.
# It saves units 1 to a limit and prints the ones that exist, and the runner sums them here. The buffer's deck
# saves fewer, because its largest device has 80 units and each saved index costs the deck time.
UNIT_LIMIT = 1000
BUFFER_UNIT_LIMIT = 200
SUMS = {"well_current": (("xdut.xmf_p", "xdut.xmf_n", "xdut.xmfr"), ("ibs", "ibd"), UNIT_LIMIT),
        "buffer_well_current": (("xdut.xm1", "xdut.xm3", "xdut.xm1p", "xdut.xm3p"), ("ibs", "ibd"), BUFFER_UNIT_LIMIT),
        "iq": (("xdut.xmpo",), ("id",), BUFFER_UNIT_LIMIT)}

_UNIT = re.compile(r"^@m\.(.+)_(\d+)\.[^.\[]+\[(\w+)\]$")


def corner_by_name(name):
    for corner in corners.read_corners():
        if corner.name == name:
            return corner
    raise HuntError(f"no corner named {name} in the limits files")


def passive_lines(corner):
    """Includes that move the kit's resistors and capacitors to the corner's res and cap levels."""
    if corner.res == "nominal" and corner.cap == "nominal":
        return []
    combined = spice.kit_root() / spice.LIBRARY.parent

    # The combined library's MiM and poly models read the continuous parameters, not camimc of rescap,
    # so both sets are overridden, as the kit's own hh, hl, lh and ll sections do.
    paths = [spice.passive_parameters("res", corner.res), spice.passive_parameters("cap", corner.cap)]
    stem = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    paths += [combined / "rescap" / f"{stem}.spice", combined / "rescap" / f"{stem}__lin.spice"]
    for path in paths:
        if not path.is_file():
            raise HuntError(f"corner {corner.name}: the kit has no {path.parent.name}/{path.name} "
                            f"for res {corner.res} with cap {corner.cap}")
    return [f'.include "{path}"' for path in paths]


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HuntError(f"parameter {name} must be a finite number, not {value!r}")
    return f"{float(value):.12g}"


def compose(deck, corner, netlists, params=None):
    """The text of DECK ready to run at CORNER."""
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise HuntError(f"{deck}: cannot read the deck ({error.strerror})") from None
    title, _, body = text.partition("\n")

    for name, value in (params or {}).items():
        line = re.compile(rf"^(\s*\.param\s+{re.escape(name)}\s*=\s*)\S+", re.I | re.M)
        body, count = line.subn(lambda match: match[1] + number(value, name), body)
        if count == 0:
            raise HuntError(f"{deck} declares no .param {name}")

    lines = [title, spice.library_line(corner.process), *passive_lines(corner), f".temp {corner.temp:g}"]
    for netlist in netlists:
        path = Path(netlist).resolve()
        if not path.is_file():
            raise HuntError(f"no netlist {netlist}")
        lines.append(f'.include "{path}"')
    lines.append(body.replace("{vdd}", f"{corner.vdd:g}"))
    return "\n".join(lines)


def unit_sum(values, devices, quantities, where, limit=UNIT_LIMIT):
    """The sum of QUANTITIES over the printed units of every one of DEVICES."""
    found = {device: {} for device in devices}
    for name, value in values.items():
        match = _UNIT.match(name)
        if match and match[1] in found and match[3] in quantities:
            found[match[1]][int(match[2]), match[3]] = value
    total = 0.0
    for device, units in found.items():
        count = max((index for index, _ in units), default=0)
        if count == 0:
            raise HuntError(f"{where} printed no unit of {device}")
        if count >= limit:
            raise HuntError(f"{where} printed unit {count} of {device}, so it may have more than the deck saves")
        missing = [f"{index}[{quantity}]" for index in range(1, count + 1) for quantity in quantities
                   if (index, quantity) not in units]
        if missing:
            raise HuntError(f"{where} lacks units {', '.join(missing[:4])} of {device}")
        total += sum(units.values())
    return total


def run(deck, corner, netlists, folder, params=None, expect=()):
    """Run DECK at CORNER in FOLDER and return the figures it printed, by lower-case name."""
    name = Path(deck).stem
    log = spice.run(compose(deck, corner, netlists, params), folder, name)
    where = Path(folder) / f"{name}.log"
    values = spice.printed(log)

    for figure, (devices, quantities, limit) in SUMS.items():
        if any((match := _UNIT.match(key)) and match[1] in devices for key in values):
            values[figure] = unit_sum(values, devices, quantities, where, limit)
    figures = {key: value for key, value in values.items() if not key.startswith("@")}

    missing = [figure for figure in expect if figure.lower() not in figures]
    if missing:
        raise HuntError(f"{Path(deck).name} printed no {', '.join(missing)} (log in {where})")
    return figures
