"""A drawn part of a block: its cell, outer box and the points where the router meets its ports."""

from dataclasses import dataclass

EXIT_LAYERS = ("met1", "met3")
SIDES = ("top", "bottom")


@dataclass(frozen=True)
class Exit:
    """Where the router meets one of a part's ports.

    The part's metal on layer covers a via landing at (x, y). From there to the part's box edge on side, a column
    600 nm wide centred on x holds no met2 of the part, so the router's via and met2 stub can run out.
    """
    port: str
    x: int                    # nm, in the part's own coordinates
    y: int
    layer: str                # "met1" or "met3"
    side: str                 # "top" or "bottom"

    def __post_init__(self):
        if self.layer not in EXIT_LAYERS:
            raise ValueError(f"exit of {self.port} on {self.layer}: use {' or '.join(EXIT_LAYERS)}")
        if self.side not in SIDES:
            raise ValueError(f"exit of {self.port} to the {self.side}: use {' or '.join(SIDES)}")


@dataclass
class Part:
    cell: object              # gdstk.Cell, without port labels
    box: tuple                # outer box x0 y0 x1 y1, nm, rings included
    ports: tuple              # port names in the order of the part's subcircuit
    exits: tuple              # at least one Exit a port, every one to the same side

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]
