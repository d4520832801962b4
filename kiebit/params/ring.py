"""Parameter set of the closed guard ring."""

from dataclasses import dataclass, fields

from kiebit.params.common import PinCurrents, bounded, load_table, number, on_grid, pin_currents, table
from kiebit.params.errors import ParamError

GUARDS = ("pplus", "nwell")
# The met1 loop must enclose at least 0.14 um2 (m1.7), so a square hole needs
# 0.375 um a side. That also leaves each contact strip, 0.1 um clear of the
# inner corners, one 0.17 um contact long.
INNER_MIN = 0.375
# the kit sets no largest ring, so this one is our own
INNER_MAX = 1000.0
# one 0.17 um contact with the 0.06 um diffusion surround of Magic's rules on each side
WIDTH_MIN = 0.29
WIDTH_MAX = 10.0


@dataclass(frozen=True)
class RingParams(PinCurrents):
    name: str
    guard: str
    inner_width: float
    inner_height: float
    width: float
    currents: tuple = ()

    ports = ("b",)


def _length(cell, data, field, low, high):
    value = bounded(cell, field, number(cell, field, data[field], float), low, high, " um")
    return on_grid(cell, field, value)


def validate_ring(data):
    """A RingParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(RingParams)], "ring")
    guard = data["guard"]
    if guard not in GUARDS:
        raise ParamError(cell, "guard", f"{guard!r} is not one of {', '.join(GUARDS)}")
    inner_width = _length(cell, data, "inner_width", INNER_MIN, INNER_MAX)
    inner_height = _length(cell, data, "inner_height", INNER_MIN, INNER_MAX)
    width = _length(cell, data, "width", WIDTH_MIN, WIDTH_MAX)
    return pin_currents(RingParams(cell, guard, inner_width, inner_height, width), data)


def load_ring(path):
    return validate_ring(load_table(path))
