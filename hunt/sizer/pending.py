"""Holding a sizer's missed targets against the project's open-items list."""

import re
from pathlib import Path

from hunt.kit import HuntError


def key(figure):
    """The open-item key of a missed figure, the same for every corner and input level."""
    figure = re.sub(r" [+-]?\d+(\.\d+)? mV$", "", figure)
    return re.sub(r"[+-]?\d+(\.\d+)? uA ", "", figure).replace(" ", "_")


def rows(path, prefix):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the open-items list ({error.strerror})") from None
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            found.add(words[0][len(prefix):])
    return found


def check(result, path):
    """Refuse unless every missed target of RESULT has its row, and every row of the block still misses."""
    prefix = f"hunt:size:{result.design.block}:"
    missed = {key(check.figure) for check in result.misses}
    listed = rows(path, prefix)
    absent = sorted(missed - listed)
    stale = sorted(listed - missed)
    problems = []
    if absent:
        problems.append(f"missed but not in {path}: {', '.join(prefix + name for name in absent)}")
    if stale:
        problems.append(f"in {path} but met at every corner: {', '.join(prefix + name for name in stale)}")
    if problems:
        raise HuntError("; ".join(problems))
