"""Parameter set of the res_high_po resistor array."""

from dataclasses import dataclass, fields

from kiebit.params.common import (PinCurrents, UnitArray, bounded, centred_pattern, group_units, load_table, number,
                                  pin_currents, table)
from kiebit.params.errors import ParamError

# Magic's generator draws res_high_po in these widths only (sky130_fd_pr__res_high_po_0p35
# and its kin), and the kit models each as sky130_fd_pr__res_high_po at that width.
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# The generator takes 0.5 um, but it draws the xhrpoly 0.16 um shorter than l,
# and below 0.51 um that is under the 0.35 um minimum width (P+ poly.1a).
LMIN = 0.51
# the kit sets no longest body, so this one is our own
LMAX = 100.0
# half the body is drawn each side of its centre, so the length keeps to twice the grid
LENGTH_GRID = 0.01
UNITS_MAX = 64
DUMMIES_MAX = 4
CONNECTIONS = ("series", "parallel")
GROUP_LETTERS = "ABCEFGHJKLMNPQRSTUVWXYZ"


@dataclass(frozen=True)
class ResArrayParams(UnitArray, PinCurrents):
    name: str
    w: float
    l: float
    groups: tuple
    connection: str
    pattern: str
    dummies: int
    straps: bool = False
    currents: tuple = ()

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def model(self):
        return f"sky130_fd_pr__res_high_po_{self.w:.2f}".replace(".", "p")

    @property
    def ports(self):
        return [f"{end}{letter.lower()}" for letter, _ in self.groups for end in "pn"] + ["sub"]

    def ratio(self, letter, other):
        """Drawn resistance of one group over another's."""
        units = dict(self.groups)
        if self.connection == "series":
            return units[letter] / units[other]
        return units[other] / units[letter]

    @property
    def bodies(self):
        """(group, column, row, top net, bottom net) of every body, dummies on sub.

        In series a group's units are joined in the order of the pattern, row by
        row from the left, and each link joins two ends on the same side, so the
        ends a unit enters by alternate between top and bottom.
        """
        placed = []
        order = {letter: 0 for letter, _ in self.groups}
        units = dict(self.groups)
        for group, column, row in self.units:
            if group == "D":
                placed.append((group, column, row, "sub", "sub"))
                continue
            first, last = f"p{group.lower()}", f"n{group.lower()}"
            if self.connection == "parallel":
                placed.append((group, column, row, first, last))
                continue
            index = order[group]
            order[group] += 1
            enter = first if index == 0 else f"{group.lower()}{index}"
            leave = last if index == units[group] - 1 else f"{group.lower()}{index + 1}"
            top, bottom = (enter, leave) if index % 2 == 0 else (leave, enter)
            placed.append((group, column, row, top, bottom))
        return placed


def _check_width(cell, value):
    w = number(cell, "w", value, float)
    bounded(cell, "w", w, WIDTHS[0], WIDTHS[-1], " um")
    for width in WIDTHS:
        if abs(w - width) < 1e-9:
            return width
    raise ParamError(cell, "w", f"{w} um is not a width that the generator draws "
                     f"({', '.join(f'{width:g}' for width in WIDTHS)} um)")


def _check_length(cell, value):
    l = bounded(cell, "l", number(cell, "l", value, float), LMIN, LMAX, " um")
    steps = round(l / LENGTH_GRID)
    if abs(steps * LENGTH_GRID - l) > 1e-9:
        raise ParamError(cell, "l", f"{l} um is off the {LENGTH_GRID} um grid that keeps the body's "
                         "ends on the 0.005 um grid")
    return round(steps * LENGTH_GRID, 3)


def _check_straps(cell, value, connection):
    if not isinstance(value, bool):
        raise ParamError(cell, "straps", f"{value!r} is not true or false")
    if value and connection != "parallel":
        raise ParamError(cell, "straps", "a strap joins the ends of every unit of a group in a row, "
                         "which only a parallel connection has")
    return value


def validate_resarray(data):
    """A ResArrayParams from a mapping, or a ParamError naming the field and the bound."""
    # a parallel array is strapped unless its set says otherwise
    if isinstance(data, dict) and "straps" not in data:
        data = {**data, "straps": data.get("connection") == "parallel"}
    cell = table(data, [f.name for f in fields(ResArrayParams)], "resarray")
    w = _check_width(cell, data["w"])
    l = _check_length(cell, data["l"])
    groups = group_units(cell, "groups", data["groups"], GROUP_LETTERS, UNITS_MAX)
    connection = data["connection"]
    if connection not in CONNECTIONS:
        raise ParamError(cell, "connection", f"{connection!r} is not one of {', '.join(CONNECTIONS)}")
    pattern = centred_pattern(cell, data["pattern"], groups)
    dummies = bounded(cell, "dummies", number(cell, "dummies", data["dummies"], int), 1, DUMMIES_MAX)
    straps = _check_straps(cell, data["straps"], connection)
    return pin_currents(ResArrayParams(cell, w, l, groups, connection, pattern, dummies, straps), data)


def load_resarray(path):
    return validate_resarray(load_table(path))
