"""Reading ngspice's binary raw files."""

import numpy as np

from hunt.kit import HuntError


def read(path):
    """Every plot of a raw file, in order, as a dict of vector name to array."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the raw file ({error.strerror})") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise HuntError(f"{path}: the raw file holds no plot")
    return plots


def _plot(data, position, path):
    marker = data.find(b"Binary:\n", position)
    if marker < 0:
        raise HuntError(f"{path}: garbled raw file, no 'Binary:' after byte {position}")
    header = data[position:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise HuntError(f"{path}: complex data is not a table sweep")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise HuntError(f"{path}: garbled raw header near byte {position}") from None
    if len(names) != count:
        raise HuntError(f"{path}: raw header lists {len(names)} of {count} vectors")
    start = marker + len(b"Binary:\n")
    end = start + 8 * count * points
    if end > len(data):
        raise HuntError(f"{path}: raw file cut short ({len(data) - start} of {end - start} bytes of data)")
    values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}, end
