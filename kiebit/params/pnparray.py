"""Parameter set of the 1:8 pnp_05v5 centroid array."""

from dataclasses import dataclass, fields

from kiebit.params.common import (DummyRing, PinCurrents, bounded, centred_pattern, load_table, number, pattern_rows,
                                  pin_currents, table)
from kiebit.params.errors import ParamError

# Kit units that Magic draws as fixed cells. Only the large one is accepted,
# because the small one's emitter resistance and ideality put delta-VBE 4 to
# 13 % over (kT/q) ln 8 at 0.1 to 5 uA, past the 3 % of the pnp row.
UNITS = {"W3p40L3p40": None,
         "W0p68L0p68": "its delta-VBE lies 4 to 13 % over (kT/q) ln 8 at 0.1 to 5 uA, "
                       "past the 3 % that the pnp row allows; use W3p40L3p40"}
GROUPS = (("S", 1), ("E", 8))
SIDE = 3
DUMMIES_MAX = 4


@dataclass(frozen=True)
class PnpArrayParams(DummyRing, PinCurrents):
    name: str
    unit: str
    pattern: str
    dummies: int
    currents: tuple = ()

    groups = GROUPS
    ports = ("e1", "e8", "b", "c")

    @property
    def model(self):
        return f"sky130_fd_pr__pnp_05v5_{self.unit}"

    def net(self, group):
        """Emitter net of a group. Dummies have every terminal on c, the collector,
        because the collector is the substrate and cannot be tied elsewhere."""
        return {"S": "e1", "E": "e8", "D": "c"}[group]


def _check_unit(cell, unit):
    if unit not in UNITS:
        raise ParamError(cell, "unit", f"{unit!r} is not a pnp_05v5 unit of the kit "
                         f"({', '.join(UNITS)})")
    if UNITS[unit]:
        raise ParamError(cell, "unit", f"{unit} is refused: {UNITS[unit]}")
    return unit


def _check_pattern(cell, pattern):
    rows = pattern_rows(cell, pattern, "".join(letter for letter, _ in GROUPS))
    if len(rows) != SIDE or len(rows[0]) != SIDE:
        raise ParamError(cell, "pattern", f"{pattern!r} is not a grid of {SIDE} rows of {SIDE} units")
    return centred_pattern(cell, pattern, GROUPS)


def validate_pnparray(data):
    """A PnpArrayParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(PnpArrayParams)], "pnparray")
    unit = _check_unit(cell, data["unit"])
    pattern = _check_pattern(cell, data["pattern"])
    dummies = bounded(cell, "dummies", number(cell, "dummies", data["dummies"], int), 1, DUMMIES_MAX)
    return pin_currents(PnpArrayParams(cell, unit, pattern, dummies), data)


def load_pnparray(path):
    return validate_pnparray(load_table(path))
