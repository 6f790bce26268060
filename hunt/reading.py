"""Reading the designer's TOML descriptions."""

import tomllib
from pathlib import Path

from hunt.compiler.rules import GRID
from hunt.kit import HuntError, check_kit


def text(path, what, hint=""):
    """The text of a file, or a refusal that names the file, what it should hold and, if given, what writes it."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HuntError(f"{path}: cannot read the {what} ({error.strerror}){hint}") from None


def read(path, what):
    """The table of a TOML file, or a refusal that names the file."""
    path = Path(path)
    text_ = text(path, what)
    try:
        return tomllib.loads(text_)
    except tomllib.TOMLDecodeError as error:
        raise HuntError(f"{path}: garbled {what}: {error}") from None


def take(data, key, kind, where):
    if key not in data:
        raise HuntError(f"{where} has no '{key}'")
    value = data[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise HuntError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    return value


def to_nm(value_um, what):
    nm = value_um * 1000.0
    if abs(nm / GRID - round(nm / GRID)) > 1e-6:
        raise HuntError(f"{what} of {value_um} um is off the {GRID} nm grid")
    return int(round(nm))


def check_header(data, known, what):
    """Refuse a key the description does not know and a kit other than the project's."""
    unknown = sorted(set(data) - known)
    if unknown:
        raise HuntError(f"unknown key '{unknown[0]}' in the {what} description")
    check_kit(take(data, "kit", str, what))
