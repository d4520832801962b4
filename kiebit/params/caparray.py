"""Parameter set of the cap_mim_m3_1 unit array."""

from dataclasses import dataclass, fields

from kiebit.params.common import (DummyRing, PinCurrents, bounded, centred_pattern, load_table, number, pin_currents,
                                  table)
from kiebit.params.errors import ParamError

# Bounds of Magic's cap_mim_m3_1 generator (wmin, lmin, wmax, lmax of sky130A.tcl)
SIZE_MIN = 2.0
SIZE_MAX = 30.0

# The generator centres the plate on its origin, so half a side must land on
# the 5 nm grid; an odd multiple of 5 nm comes out 5 nm larger than asked.
SIZE_GRID = 0.01

UNITS_MAX = 256
DUMMIES_MAX = 4
# a lone capacitor is group A alone, a matched pair A and B
GROUP_SETS = (("A",), ("A", "B"))


@dataclass(frozen=True)
class CapArrayParams(DummyRing, PinCurrents):
    name: str
    w: float
    l: float
    groups: tuple
    pattern: str
    dummies: int
    currents: tuple = ()

    model = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def ports(self):
        return tuple(self.net(letter) for letter, _ in self.groups) + ("bot", "sub")

    def net(self, group):
        """Top-plate net of a group ('D' for the dummies)."""
        return "sub" if group == "D" else f"t{group.lower()}"

    def count(self, group):
        return dict(self.groups)[group]

    @property
    def ratio(self):
        """Drawn capacitance ratio of group A over group B."""
        if len(self.groups) < 2:
            raise ValueError(f"{self.name} has group A alone, so it has no ratio")
        return self.count("A") / self.count("B")


def _size(cell, field, value):
    value = bounded(cell, field, number(cell, field, value, float), SIZE_MIN, SIZE_MAX, " um")
    steps = round(value / SIZE_GRID)
    if abs(steps * SIZE_GRID - value) > 1e-9:
        raise ParamError(cell, field, f"{value} um is off the {SIZE_GRID} um grid, on which "
                         "the generator can centre the plate")
    return round(steps * SIZE_GRID, 3)


def _check_groups(cell, groups):
    if not isinstance(groups, dict):
        raise ParamError(cell, "groups", f"{groups!r} is not a table of group letters to unit counts")
    letters = tuple(sorted(groups))
    if letters not in GROUP_SETS:
        raise ParamError(cell, "groups", f"{', '.join(letters) or 'nothing'} is not exactly the group A, "
                         "or the groups A and B, one for each top-plate port")
    return tuple((letter, bounded(cell, f"groups.{letter}",
                                  number(cell, f"groups.{letter}", groups[letter], int), 1, UNITS_MAX))
                 for letter in letters)


def validate_caparray(data):
    """A CapArrayParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(CapArrayParams)], "caparray")
    w = _size(cell, "w", data["w"])
    l = _size(cell, "l", data["l"])
    groups = _check_groups(cell, data["groups"])
    pattern = centred_pattern(cell, data["pattern"], groups)
    dummies = bounded(cell, "dummies", number(cell, "dummies", data["dummies"], int), 1, DUMMIES_MAX)
    return pin_currents(CapArrayParams(cell, w, l, groups, pattern, dummies), data)


def load_caparray(path):
    return validate_caparray(load_table(path))
