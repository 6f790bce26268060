"""Reading a block's topology: a SPICE subcircuit whose sizes are symbols."""

import re
from dataclasses import dataclass
from pathlib import Path

from hunt import kit
from hunt.kit import HuntError

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTORS = ("sky130_fd_pr__res_generic_nd",)
_SYMBOL = re.compile(r"^\{(\w+)\}$")


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple        # d g s b for a transistor, the two plates for a capacitor, two ends and body for a resistor
    model: str
    sizes: dict         # parameter -> symbol

    @property
    def is_transistor(self):
        return not (self.is_capacitor or self.is_resistor)

    @property
    def is_capacitor(self):
        return self.model == CAPACITOR

    @property
    def is_resistor(self):
        return self.model in RESISTORS

    def symbol(self, parameter):
        return self.sizes[parameter]


@dataclass(frozen=True)
class Topology:
    path: Path
    name: str
    ports: tuple
    elements: tuple

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise HuntError(f"{self.path}: no device {name}")

    @property
    def symbols(self):
        return sorted({symbol for element in self.elements for symbol in element.sizes.values()})


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the topology ({error.strerror})") from None
    lines = _join(text)
    subckts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise HuntError(f"{path}: a topology holds exactly one .subckt, found {len(subckts)}")
    start = subckts[0]
    header = lines[start].split()
    if len(header) < 3:
        raise HuntError(f"{path}: the .subckt line names no ports")
    name, ports = header[1], tuple(header[2:])
    elements = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("."):
            raise HuntError(f"{path}: '{line}' is not allowed inside the topology")
        elements.append(_element(line, path))
    else:
        raise HuntError(f"{path}: .subckt {name} has no .ends")
    names = [element.name for element in elements]
    repeated = sorted({element for element in names if names.count(element) > 1})
    if repeated:
        raise HuntError(f"{path}: device {', '.join(repeated)} appears twice")
    if not elements:
        raise HuntError(f"{path}: .subckt {name} holds no device")
    return Topology(path, name, ports, tuple(elements))


def _join(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HuntError("a continuation line opens the topology")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line, path):
    words = line.split()
    name = words[0]
    if not name.upper().startswith("X"):
        raise HuntError(f"{path}: '{name}' is not a subcircuit instance; a topology holds kit devices only")
    positional = [word for word in words[1:] if "=" not in word]
    sizes = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            match = _SYMBOL.match(value)
            if not match:
                raise HuntError(f"{path}: {name} has {key}={value}; sizes in a topology are symbols such as {{l_sink}}")
            sizes[key.lower()] = match.group(1)
    model = positional[-1] if positional else ""
    nodes = tuple(positional[:-1])
    if model == CAPACITOR:
        if len(nodes) != 2 or set(sizes) != {"w", "l"}:
            raise HuntError(f"{path}: capacitor {name} needs two nodes and w, l")
    elif model in RESISTORS:
        if len(nodes) != 3 or set(sizes) != {"w", "l"}:
            raise HuntError(f"{path}: resistor {name} needs two ends, a body node and w, l")
    else:
        kit.device_type(model)
        if len(nodes) != 4:
            raise HuntError(f"{path}: {name} needs drain, gate, source and bulk, has {len(nodes)} nodes")
        if set(sizes) != {"l", "units"}:
            raise HuntError(f"{path}: {name} needs exactly l and units, has {', '.join(sorted(sizes)) or 'none'}")
    return Element(name[1:], nodes, model, sizes)
