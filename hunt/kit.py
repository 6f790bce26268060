"""Process kit facts that HUNT relies on."""

from dataclasses import dataclass

KIT = "sky130A"

MIN_L_UM = 0.35        # shortest length in the gm/ID tables, and the lvt pfet's poly.1b
MIN_W_UM = 0.42        # narrowest finger, difftap.2
UNIT_FINGER_W_UM = 2.0 # finger width of the gm/ID tables


class HuntError(Exception):
    """A refusal with a message meant for the designer."""


@dataclass(frozen=True)
class DeviceType:
    name: str
    model: str
    polarity: str      # "n" or "p"

    @property
    def sign(self):
        """Source-referred magnitudes times this give the node voltages of a device with its source at 0."""
        return 1 if self.polarity == "n" else -1


DEVICES = {
    "nfet_01v8_lvt": DeviceType("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n"),
    "pfet_01v8_lvt": DeviceType("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p"),
}


def check_kit(name):
    if name != KIT:
        raise HuntError(f"unknown kit '{name}': HUNT works on {KIT} only")


def device_type(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise HuntError(f"unknown device '{name}': HUNT draws {known}")
    return DEVICES[short]


def check_size(width_um, length_um):
    """Refuse a finger narrower or shorter than HUNT draws."""
    if length_um < MIN_L_UM - 1e-9:
        raise HuntError(f"L = {length_um} um is below the {MIN_L_UM} um that HUNT's tables start at")
    if width_um < MIN_W_UM - 1e-9:
        raise HuntError(f"W = {width_um} um per finger is below the kit's {MIN_W_UM} um (difftap.2)")
