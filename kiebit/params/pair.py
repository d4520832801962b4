"""Parameter set of the matched transistor pair."""

from dataclasses import dataclass, fields

from kiebit.params.common import (PinCurrents, UnitArray, bounded, centroid, load_table, number, pattern_rows,
                                  pin_currents, table, unit_device)
from kiebit.params.errors import ParamError

MULTIPLICITY_MAX = 64


@dataclass(frozen=True)
class PairParams(UnitArray, PinCurrents):
    name: str
    device: str
    w: float
    l: float
    fingers: int
    multiplicity: int
    pattern: str
    dummies: int
    guard: str
    currents: tuple = ()

    ports = ("da", "db", "ga", "gb", "s", "b")

    @property
    def rows(self):
        """Unit rows, the tile repeated across until each side has its units."""
        tile = self.pattern.split("/")
        per_tile = sum(row.count("A") for row in tile)
        repeat = self.multiplicity // per_tile
        return [row * repeat for row in tile]


def _check_pattern(cell, pattern, multiplicity):
    rows = pattern_rows(cell, pattern, "AB")
    count_a = pattern.count("A")
    count_b = pattern.count("B")
    if count_a == 0 or count_b == 0:
        raise ParamError(cell, "pattern", f"{pattern!r} names a group with no units")
    if count_a != count_b:
        raise ParamError(cell, "pattern", f"{pattern!r} has {count_a} A and {count_b} B units")
    if len(rows) == 1 and multiplicity % 2:
        raise ParamError(cell, "multiplicity", f"{multiplicity} units a side cannot be mirrored "
                         "in one row, which needs an even count")
    if centroid(pattern, "A") != centroid(pattern, "B"):
        ax, ay = centroid(pattern, "A")
        bx, by = centroid(pattern, "B")
        raise ParamError(cell, "pattern", f"{pattern!r} puts the A centroid at ({float(ax)}, {float(ay)}) "
                         f"and the B centroid at ({float(bx)}, {float(by)}) unit pitches")
    if multiplicity % count_a:
        raise ParamError(cell, "multiplicity", f"{multiplicity} is not a multiple of the {count_a} "
                         f"units of each side in {pattern!r}")
    return pattern


def validate_pair(data):
    """A PairParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(PairParams)], "pair")
    device, w, l, fingers, dummies, guard = unit_device(cell, data)
    multiplicity = bounded(cell, "multiplicity", number(cell, "multiplicity", data["multiplicity"], int),
                           1, MULTIPLICITY_MAX)
    pattern = _check_pattern(cell, data["pattern"], multiplicity)
    return pin_currents(PairParams(cell, device, w, l, fingers, multiplicity, pattern, dummies, guard), data)


def load_pair(path):
    return validate_pair(load_table(path))
