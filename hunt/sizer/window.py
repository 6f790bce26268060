import json
import math
from dataclasses import dataclass
from pathlib import Path

from hunt.kit import HuntError

KEYS = ("k", "peak", "msn_margin", "fixed", "per_ib1", "limit")
SPREAD_IBIAS = 10e-6       # A, the buffer's bias where its spread is read
SPREAD_CORNER = "tt"
SIGMAS = 3.0


@dataclass(frozen=True)
class Parameters:
    k: float               # IB1 per IBIAS
    peak: float            # A, all-pass peak
    msn_margin: float      # A, held back for MS_n
    fixed: float           # CDBA current per IBIAS outside the FVFs
    per_ib1: float         # CDBA current per IB1
    limit: float           # A, supply limit


@dataclass(frozen=True)
class Output:
    """The generator at one corner, from its size report."""
    iout: float            # A
    supply: float          # A, its own draw, output excluded
    sigma: float           # IOUT's predicted sigma, relative


@dataclass(frozen=True)
class Result:
    sigmas: float          # how far each end is moved by its corner's spread
    lowest_corner: str
    lowest: float          # A, as sized
    lowest_sigma: float    # relative
    highest_corner: str
    highest: float
    highest_sigma: float
    iout_min: float        # A, moved by the spread
    iout_max: float
    generator: float       # A, the generator's own draw where the high end binds, moved with its output
    low: float             # A, window ends
    high: float
    low_margin: float      # A, k x IOUT,min less the peak and margin
    supply: float          # A, at IOUT,max
    high_margin: float     # A, limit less supply
    met: bool


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _read(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise HuntError(f"{path}: cannot read the {what} ({error.strerror}); run 'hunt size' first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HuntError(f"{path}: garbled {what} ({error})") from None


def _analyses(data, path, block):
    if not isinstance(data, dict):
        raise HuntError(f"{path}: garbled size report (not a JSON object)")
    if data.get("block") != block:
        raise HuntError(f"{path}: a size report of {block} expected, not of {data.get('block')!r}")
    analyses = data.get("analyses")
    if not isinstance(analyses, list) or not analyses:
        raise HuntError(f"{path}: no analyses")
    for position, analysis in enumerate(analyses):
        if not isinstance(analysis, dict) or not isinstance(analysis.get("figures"), dict):
            raise HuntError(f"{path}: analysis {position} has no figures")
        if not isinstance(analysis.get("corner"), str):
            raise HuntError(f"{path}: analysis {position} has no corner")
    return analyses


# PARAMETERS
def parameters(table, where):
    if not isinstance(table, dict):
        raise HuntError(f"{where}: [window] must be a table")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise HuntError(f"{where} [window]: unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise HuntError(f"{where} [window] has no {', '.join(missing)}")
    for key in KEYS:
        if not _number(table[key]) or table[key] <= 0:
            raise HuntError(f"{where} [window]: '{key}' must be a positive number, not {table[key]!r}")
    return Parameters(**{key: float(table[key]) for key in KEYS})


# REPORTS
def generator_outputs(path):
    """The bias generator's Output at each corner of its size report."""
    outputs = {}
    for position, analysis in enumerate(_analyses(_read(path, "size report"), path, "biasgen")):
        corner = analysis["corner"]
        found = {}
        for key, what in (("iout", "current"), ("supply_current", "current"), ("sigma_relative", "spread")):
            if key not in analysis["figures"]:
                raise HuntError(f"{path}: analysis {position} ({corner}) has no {key}")
            value = analysis["figures"][key]
            if not _number(value) or value <= 0 or (key == "sigma_relative" and value >= 1 / SIGMAS):
                raise HuntError(f"{path}: {key} at {corner} must be a positive {what}"
                                f"{' under 1/3' if key == 'sigma_relative' else ''}, not {value!r}")
            found[key] = float(value)
        if corner in outputs:
            raise HuntError(f"{path}: corner {corner} appears twice")
        outputs[corner] = Output(found["iout"], found["supply_current"], found["sigma_relative"])
    return outputs


def buffer_spread(path):
    """Spread of the buffer's output quiescent current over its corners, in A per A of IBIAS."""
    found = []
    for position, analysis in enumerate(_analyses(_read(path, "size report"), path, "buffer")):
        ibias = analysis.get("ibias")
        if not _number(ibias):
            raise HuntError(f"{path}: analysis {position} has no ibias")
        if not math.isclose(ibias, SPREAD_IBIAS, rel_tol=1e-6):
            continue
        iq = analysis["figures"].get("iq")
        if not _number(iq) or iq <= 0:
            raise HuntError(f"{path}: iq at {analysis['corner']} and 10 uA must be a positive current, not {iq!r}")
        found.append((analysis["corner"], iq))

    typical = [iq for corner, iq in found if corner == SPREAD_CORNER]
    if len(typical) != 1:
        count = "no analysis" if not typical else f"{len(typical)} analyses"
        raise HuntError(f"{path}: {count} at {SPREAD_CORNER} and 10 uA, exactly one needed for the spread")
    return (max(iq for _, iq in found) - typical[0]) / SPREAD_IBIAS


# WINDOW
def per_ibias(parameters, spread):
    """The CDBA's current per A of IBIAS. The buffer's spread rides on IOUT like every other current, so it joins
    this sum rather than being taken off the limit."""
    return parameters.fixed + parameters.per_ib1 * parameters.k + spread


def ends(parameters, spread, generator):
    """Lowest and highest IOUT (A) the CDBA accepts, with the generator drawing GENERATOR (A) itself."""
    low = (parameters.peak + parameters.msn_margin) / parameters.k
    high = (parameters.limit - generator) / per_ibias(parameters, spread)
    return low, high


def check(outputs, parameters, spread, sigmas=SIGMAS):
    """The generator's OUTPUTS by corner against the window, each corner moved out by SIGMAS of its own spread.

    The low end binds where IOUT less its spread is least, and the high end where the CDBA with the generator
    draws most. The generator's own supply moves with its output, because the core carries the output's error."""
    if not outputs:
        raise HuntError("no generator outputs to check the window against")
    scale = per_ibias(parameters, spread)

    def lowered(corner):
        return outputs[corner].iout * (1 - sigmas * outputs[corner].sigma)

    def drawn(corner):
        raised = 1 + sigmas * outputs[corner].sigma
        return outputs[corner].iout * raised * scale + outputs[corner].supply * raised

    lowest_corner = min(outputs, key=lowered)
    highest_corner = max(outputs, key=drawn)
    lowest, highest = outputs[lowest_corner], outputs[highest_corner]
    iout_min = lowered(lowest_corner)
    iout_max = highest.iout * (1 + sigmas * highest.sigma)
    generator = highest.supply * (1 + sigmas * highest.sigma)
    low_margin = parameters.k * iout_min - parameters.peak - parameters.msn_margin
    supply = drawn(highest_corner)
    high_margin = parameters.limit - supply
    low, high = ends(parameters, spread, generator)
    return Result(sigmas, lowest_corner, lowest.iout, lowest.sigma, highest_corner, highest.iout, highest.sigma,
                  iout_min, iout_max, generator, low, high, low_margin, supply, high_margin,
                  low_margin >= 0 and high_margin >= 0)


def report(result):
    def verdict(margin):
        return "met" if margin >= 0 else "missed"

    def moved(sign, sigma):
        return f" {sign} {result.sigmas:g} sigma ({100 * result.sigmas * sigma:.2f}%)" if result.sigmas else ""

    return "\n".join([
        f"low end {verdict(result.low_margin)} at {result.lowest_corner}: IOUT {result.lowest * 1e6:.3f} uA"
        f"{moved('less', result.lowest_sigma)} is {result.iout_min * 1e6:.3f} uA against {result.low * 1e6:.3f} uA, "
        f"IB1 margin {result.low_margin * 1e6:+.3f} uA",
        f"high end {verdict(result.high_margin)} at {result.highest_corner}: IOUT {result.highest * 1e6:.3f} uA"
        f"{moved('plus', result.highest_sigma)} is {result.iout_max * 1e6:.3f} uA against {result.high * 1e6:.3f} uA, "
        f"supply {result.supply * 1e6:.1f} uA with the generator's {result.generator * 1e6:.1f} uA, "
        f"margin {result.high_margin * 1e6:+.3f} uA",
    ])
