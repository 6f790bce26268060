import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from hunt import reading
from hunt.kit import HuntError

BLOCK = "biasgen"
HEADER = ["row", "where", "value", "unit", "netlist"]
ROWS = {"iref": "uA", "supply_current": "uA", "startup": "us"}     # rows compared, with their units
FIGURES = {"iref": "spec.iref", "supply_current": "spec.supply_current", "startup": "spec.startup"}
PENDING = f"hunt:compare:{BLOCK}:"

IOUT_CORNER = "tt"
IOUT_LIMIT = 0.02          # also with wire and contact resistance
LIMIT_KEYS = ("iref_tt", "startup_slowest", "iref_tt_wires")
STARTUP_LIMIT = 0.20
SLOWEST_RAMP = 1e-3        # s, the ramp judged at the slowest corner
TIE_RAMP = 1e-6            # s, the ramp that breaks a tie in the slowest corner
LEAST_STEP = 0.1e-6        # s, the start-up bench's least time step

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_TIME = re.compile(r"^(\d*\.?\d+(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
_CORNER = re.compile(r"^\w+$")
_STARTUP = re.compile(r"^(\w+) ramp=(\S+)$")
_PERCENT = re.compile(r"\d+(?:\.\d+)?%")


@dataclass(frozen=True)
class Values:
    """One netlist's figures from a values.csv of signoff."""
    path: Path
    corners: list          # in the file's order
    ramps: list            # labels, in the file's order
    iref: dict             # uA by corner
    supply: dict           # uA by corner
    startup: dict          # us by (corner, ramp)


@dataclass(frozen=True)
class Limit:
    key: str               # its row in the open-items list, after PENDING
    figure: str
    corner: str
    schematic: float
    extracted: float
    unit: str
    reference: float       # what the difference is taken against
    limit: float           # relative

    @property
    def difference(self):
        return abs(self.extracted - self.schematic) / self.reference

    @property
    def met(self):
        return self.difference <= self.limit

    @property
    def printed(self):
        return f"{100 * self.difference:.1f}%"

    def describe(self):
        step = f" of the {self.reference:g} {self.unit} time step" if self.reference != self.schematic else ""
        return (f"{self.figure} is {self.schematic:.3f} {self.unit} on the schematic and {self.extracted:.3f} {self.unit} "
                f"extracted, {self.printed} apart{step} against {100 * self.limit:g}% at most")


@dataclass(frozen=True)
class Comparison:
    verdict: str           # signoff's verdict of the extracted run
    schematic: Values
    extracted: Values
    wires: dict            # IOUT and supply current at IOUT_CORNER with wire and contact resistance, uA
    limits: list


def ramp_seconds(label, where):
    match = _TIME.match(label)
    if not match or float(match[1]) <= 0:
        raise HuntError(f"{where}: ramp '{label}' is not a positive time")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def time_step_us(ramp):
    return max(LEAST_STEP, ramp / 1000) * 1e6


# VALUES FILES
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise HuntError(f"{where}: value '{text}' is not a number")
    return value


def read_values(path, netlist):
    """The compared rows of a values.csv whose every line is of NETLIST ("layout" or "schematic")."""
    path = Path(path)
    text = reading.text(path, "values file")
    lines = list(csv.reader(text.splitlines()))
    if not text.strip():
        raise HuntError(f"{path}: garbled values file, it is empty")
    if lines[0] != HEADER:
        raise HuntError(f"{path}: garbled values file, its header is '{','.join(lines[0])}' "
                        f"and not '{','.join(HEADER)}'")

    found = {row: {} for row in ROWS}
    corners, ramps = [], []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise HuntError(f"{where}: garbled values file, {len(fields)} fields and not {len(HEADER)}")
        row, place, value, unit, written = fields
        if written != netlist:
            raise HuntError(f"{where}: netlist '{written}', but every value of this file must be of the {netlist}")
        if row not in ROWS:
            continue
        if unit != ROWS[row]:
            raise HuntError(f"{where}: row {row} in '{unit}', not {ROWS[row]}")
        value = _number(value, where)

        if row == "startup":
            match = _STARTUP.match(place)
            if not match:
                raise HuntError(f"{where}: garbled place '{place}' of row startup, not 'CORNER ramp=TIME'")
            corner, ramp = match[1], match[2]
            ramp_seconds(ramp, where)
            if value < 0:
                raise HuntError(f"{where}: start-up time {value:g} us is negative")
            slot = (corner, ramp)
            if ramp not in ramps:
                ramps.append(ramp)
        else:
            if not _CORNER.match(place):
                raise HuntError(f"{where}: garbled place '{place}' of row {row}, not a corner")
            corner = slot = place
        if slot in found[row]:
            raise HuntError(f"{where}: row {row} at {place} is given twice")
        found[row][slot] = value
        if corner not in corners:
            corners.append(corner)

    # every row at every corner, and the start-up at every ramp
    for row, values in found.items():
        if not values:
            raise HuntError(f"{path} has no line of row {row}")
    for corner in corners:
        for row in ("iref", "supply_current"):
            if corner not in found[row]:
                raise HuntError(f"{path} has no line of row {row} at {corner}")
        for ramp in ramps:
            if (corner, ramp) not in found["startup"]:
                raise HuntError(f"{path} has no line of row startup at {corner} ramp={ramp}")

    seconds = [ramp_seconds(ramp, path) for ramp in ramps]
    for index, ramp in enumerate(seconds):
        if any(math.isclose(ramp, other, rel_tol=1e-9) for other in seconds[:index]):
            raise HuntError(f"{path}: ramp {ramps[index]} repeats an earlier ramp")
    return Values(path, corners, ramps, found["iref"], found["supply_current"], found["startup"])


def read_wires(path):
    """IOUT and the supply current at IOUT_CORNER on the netlist extracted with wire and contact resistance,
    from the file that 'hunt wires' writes in the values file's form."""
    path = Path(path)
    text = reading.text(path, "wire-resistance figures", "; 'hunt wires biasgen' writes them")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise HuntError(f"{path}: garbled wire-resistance file, its header is not '{','.join(HEADER)}'")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise HuntError(f"{where}: garbled wire-resistance file, {len(fields)} fields and not {len(HEADER)}")
        row, place, value, unit, written = fields
        if row not in ("iref", "supply_current") or place != IOUT_CORNER or unit != "uA" or written != "layout":
            raise HuntError(f"{where}: '{','.join(fields)}' is not iref or supply_current at {IOUT_CORNER} in uA "
                            "on the layout")
        if row in found:
            raise HuntError(f"{where}: row {row} is given twice")
        found[row] = _number(value, where)
    for row in ("iref", "supply_current"):
        if row not in found:
            raise HuntError(f"{path} has no line of row {row} at {IOUT_CORNER}")
    return found


def _ramp_at(values, seconds):
    for ramp in values.ramps:
        if math.isclose(ramp_seconds(ramp, values.path), seconds, rel_tol=1e-9):
            return ramp
    raise HuntError(f"{values.path} has no start-up at the {seconds * 1e6:g} us ramp")


def _same_places(schematic, extracted):
    for name, first, second in (("corner", schematic.corners, extracted.corners), ("ramp", schematic.ramps, extracted.ramps)):
        only = [item for item in first if item not in second]
        if only:
            raise HuntError(f"{name} {', '.join(only)} is in {schematic.path} but not in {extracted.path}")
        only = [item for item in second if item not in first]
        if only:
            raise HuntError(f"{name} {', '.join(only)} is in {extracted.path} but not in {schematic.path}")


# REPORT
def read_report(path, extracted):
    """Signoff's verdict from its report, once the report is held to the extracted values."""
    path = Path(path)
    text = reading.text(path, "signoff report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise HuntError(f"{path}: garbled signoff report: {error}") from None
    if not isinstance(report, dict):
        raise HuntError(f"{path}: garbled signoff report, not a JSON object")
    if report.get("name") != BLOCK:
        raise HuntError(f"{path} is the report of {report.get('name')!r}, not of {BLOCK}")
    verdict = report.get("verdict")
    if not isinstance(verdict, str):
        raise HuntError(f"{path}: the verdict is {verdict!r}, not a string")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise HuntError(f"{path}: 'figures' is {figures!r}, not a table of figures")

    for row, key in FIGURES.items():
        if key not in figures:
            if f"{key}.schematic" in figures:
                raise HuntError(f"{path} is a report without the generator's figures: it holds {key}.schematic "
                                f"and no {key}, so the layout was not simulated")
            raise HuntError(f"{path} has no figure {key}")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HuntError(f"{path}: figure {key} is {value!r}, not a number")

    # A stale values file from another run is caught here, because signoff writes each row's worst
    # value as its figure.
    worst = {"iref": (min(extracted.iref.values()), max(extracted.iref.values())),
             "supply_current": (max(extracted.supply.values()),),
             "startup": (max(extracted.startup.values()),)}
    for row, key in FIGURES.items():
        if not any(math.isclose(figures[key], value, rel_tol=1e-6, abs_tol=1e-9) for value in worst[row]):
            raise HuntError(f"{path} gives {key} = {figures[key]:g}, which is no worst value of row {row} in "
                            f"{extracted.path}, so the two are not of one run")
    return verdict


# COMPARISON
def compare(report, extracted, schematic, wires):
    schematic = read_values(schematic, "schematic")
    extracted = read_values(extracted, "layout")
    _same_places(schematic, extracted)
    verdict = read_report(report, extracted)
    wired = read_wires(wires)

    for corner in schematic.corners:
        for name, values in (("IOUT", schematic.iref), ("supply current", schematic.supply)):
            if values[corner] <= 0:
                raise HuntError(f"{schematic.path}: schematic {name} at {corner} is {values[corner]:g} uA, "
                                f"so it gives no relative difference")
    if IOUT_CORNER not in schematic.corners:
        raise HuntError(f"{schematic.path} has no corner {IOUT_CORNER}")
    iout = Limit("iref_tt", f"IOUT at {IOUT_CORNER}", IOUT_CORNER, schematic.iref[IOUT_CORNER],
                 extracted.iref[IOUT_CORNER], "uA", schematic.iref[IOUT_CORNER], IOUT_LIMIT)
    iout_wires = Limit("iref_tt_wires", f"IOUT at {IOUT_CORNER} with wire and contact resistance", IOUT_CORNER,
                       schematic.iref[IOUT_CORNER], wired["iref"], "uA", schematic.iref[IOUT_CORNER], IOUT_LIMIT)

    judged = _ramp_at(schematic, SLOWEST_RAMP)
    tie = _ramp_at(schematic, TIE_RAMP)
    slowest = schematic.corners[0]
    for corner in schematic.corners[1:]:
        if (schematic.startup[corner, judged], schematic.startup[corner, tie]) > \
                (schematic.startup[slowest, judged], schematic.startup[slowest, tie]):
            slowest = corner
    value = schematic.startup[slowest, judged]
    startup = Limit("startup_slowest", f"start-up at {slowest}, the slowest corner, with the {judged} ramp", slowest,
                    value, extracted.startup[slowest, judged], "us",
                    max(value, time_step_us(ramp_seconds(judged, schematic.path))), STARTUP_LIMIT)
    return Comparison(verdict, schematic, extracted, wired, [iout, startup, iout_wires])


def _difference(schematic, extracted, reference):
    return f"{100 * (extracted - schematic) / reference:+.1f}%"


def markdown(comparison):
    schematic, extracted = comparison.schematic, comparison.extracted
    lines = ["# Bias generator, extracted against schematic", "",
             f"Extracted figures from {extracted.path} (signoff verdict {comparison.verdict}), schematic figures "
             f"from {schematic.path}.", "",
             "| Corner | Figure | Schematic | Extracted | Difference |", "|---|---|---|---|---|"]
    for corner in schematic.corners:
        for name, first, second in (("IOUT (uA)", schematic.iref, extracted.iref),
                                    ("supply current (uA)", schematic.supply, extracted.supply)):
            lines.append(f"| {corner} | {name} | {first[corner]:.3f} | {second[corner]:.3f} | "
                         f"{_difference(first[corner], second[corner], first[corner])} |")
        for ramp in schematic.ramps:
            first, second = schematic.startup[corner, ramp], extracted.startup[corner, ramp]
            step = time_step_us(ramp_seconds(ramp, schematic.path))
            lines.append(f"| {corner} | start-up, {ramp} ramp (us) | {first:.3f} | {second:.3f} | "
                         f"{_difference(first, second, max(first, step))} |")
    lines += ["", "A start-up difference is taken against the schematic's time or the bench's time step "
              "(a thousandth of the ramp, 0.1 us at least), whichever is longer.", "",
              "## With wire and contact resistance", "",
              f"The dc bench at {IOUT_CORNER} on the netlist extracted with the resistance of wires and contacts as "
              "well (its figures as 'hunt wires' wrote them), against the schematic.", "",
              "| Corner | Figure | Schematic | Extracted with resistance | Difference |", "|---|---|---|---|---|"]
    for name, row, first in (("IOUT (uA)", "iref", schematic.iref), ("supply current (uA)", "supply_current",
                                                                      schematic.supply)):
        value = first[IOUT_CORNER]
        lines.append(f"| {IOUT_CORNER} | {name} | {value:.3f} | {comparison.wires[row]:.3f} | "
                     f"{_difference(value, comparison.wires[row], value)} |")
    lines += ["", "## Limits", ""]
    lines += [f"- {limit.describe()}: {'met' if limit.met else 'missed'}" for limit in comparison.limits]
    return "\n".join(lines) + "\n"


# OPEN ITEMS
def read_pending(path):
    """The comparison's rows of the open-items list, with their reasons."""
    text = reading.text(path, "open-items list")
    rows = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith(PENDING):
            continue
        name = words[0][len(PENDING):]
        if name not in LIMIT_KEYS:
            raise HuntError(f"{path}: {words[0]} names no limit of the comparison")
        if name in rows:
            raise HuntError(f"{path}: {words[0]} is listed twice")
        rows[name] = words[1].strip() if len(words) > 1 else ""
    return rows


def judge(comparison, pending, path):
    """Refuse a missed limit without its open item, an open item whose limit is met, and one with another figure."""
    problems = []
    for limit in comparison.limits:
        key = PENDING + limit.key
        reason = pending.get(limit.key)
        if limit.met:
            if reason is not None:
                problems.append(f"{key} stands in {path}, but {limit.figure} is met ({limit.printed} apart against "
                                f"{100 * limit.limit:g}% at most), so remove the row")
        elif reason is None:
            problems.append(f"{limit.describe()}, and {key} is not in {path}")
        elif not re.search(rf"(?<![\d.]){re.escape(limit.printed)}", reason):
            given = ", ".join(_PERCENT.findall(reason)) or "no difference"
            problems.append(f"{key} in {path} gives {given}, but {limit.describe()}")
    if problems:
        raise HuntError("; ".join(problems))
