import json
import math
from dataclasses import dataclass
from pathlib import Path

from hunt.kit import HuntError

KEYS = ("k", "peak", "msn_margin", "fixed", "per_ib1", "generator", "limit", "sigma3")
SPREAD_IBIAS = 10e-6       # A, the buffer's bias where its spread is read
SPREAD_CORNER = "tt"


@dataclass(frozen=True)
class Parameters:
    k: float               # IB1 per IBIAS
    peak: float            # A, all-pass peak
    msn_margin: float      # A, held back for MS_n
    fixed: float           # CDBA current per IBIAS outside the FVFs
    per_ib1: float         # CDBA current per IB1
    generator: float       # A, the generator's own supply current
    limit: float           # A, supply limit
    sigma3: float          # relative 3-sigma mismatch of IOUT


@dataclass(frozen=True)
class Result:
    lowest_corner: str
    lowest: float          # A, as simulated
    highest_corner: str
    highest: float
    iout_min: float        # A, widened by sigma3
    iout_max: float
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
        value = table[key]
        if key == "sigma3":
            if not _number(value) or not 0 <= value < 0.5:
                raise HuntError(f"{where} [window]: 'sigma3' must be a number from 0 up to 0.5, not {value!r}")
        elif not _number(value) or value <= 0:
            raise HuntError(f"{where} [window]: '{key}' must be a positive number, not {value!r}")

    # An empty window is refused here because the high end would come out negative.
    if table["limit"] <= table["generator"]:
        raise HuntError(f"{where} [window]: the limit {table['limit']!r} leaves nothing above the generator's {table['generator']!r}")
    return Parameters(**{key: float(table[key]) for key in KEYS})


# REPORTS
def generator_outputs(path):
    """IOUT (A) of the bias generator at each corner of its size report."""
    outputs = {}
    for position, analysis in enumerate(_analyses(_read(path, "size report"), path, "biasgen")):
        corner = analysis["corner"]
        if "iout" not in analysis["figures"]:
            raise HuntError(f"{path}: analysis {position} ({corner}) has no iout")
        iout = analysis["figures"]["iout"]
        if not _number(iout) or iout <= 0:
            raise HuntError(f"{path}: iout at {corner} must be a positive current, not {iout!r}")
        if corner in outputs:
            raise HuntError(f"{path}: corner {corner} appears twice")
        outputs[corner] = float(iout)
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
def ends(parameters, spread):
    """Lowest and highest IOUT (A) the CDBA accepts.

    The buffer's spread rides on IOUT,max like every other current, so it joins the
    per-IBIAS sum of the high end rather than being taken off the limit.
    """
    low = (parameters.peak + parameters.msn_margin) / parameters.k
    high = (parameters.limit - parameters.generator) / (parameters.fixed + parameters.per_ib1 * parameters.k + spread)
    return low, high


def check(outputs, parameters, spread):
    if not outputs:
        raise HuntError("no generator outputs to check the window against")
    lowest_corner = min(outputs, key=outputs.get)
    highest_corner = max(outputs, key=outputs.get)
    iout_min = outputs[lowest_corner] * (1 - parameters.sigma3)
    iout_max = outputs[highest_corner] * (1 + parameters.sigma3)

    low_margin = parameters.k * iout_min - parameters.peak - parameters.msn_margin
    per_ibias = parameters.fixed + parameters.per_ib1 * parameters.k + spread
    supply = iout_max * per_ibias + parameters.generator
    high_margin = parameters.limit - supply

    low, high = ends(parameters, spread)
    return Result(lowest_corner, outputs[lowest_corner], highest_corner, outputs[highest_corner],
                  iout_min, iout_max, low, high, low_margin, supply, high_margin,
                  low_margin >= 0 and high_margin >= 0)


def report(result):
    def verdict(margin):
        return "met" if margin >= 0 else "missed"

    return "\n".join([
        f"low end {verdict(result.low_margin)} at {result.lowest_corner}: IOUT,min {result.iout_min * 1e6:.3f} uA "
        f"against {result.low * 1e6:.3f} uA, IB1 margin {result.low_margin * 1e6:+.3f} uA",
        f"high end {verdict(result.high_margin)} at {result.highest_corner}: IOUT,max {result.iout_max * 1e6:.3f} uA "
        f"against {result.high * 1e6:.3f} uA, supply {result.supply * 1e6:.1f} uA, margin {result.high_margin * 1e6:+.3f} uA",
    ])
