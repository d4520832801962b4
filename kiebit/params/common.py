"""Bounds and field checks shared by the transistor primitives."""

import math
import tomllib
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

from kiebit.params.errors import ParamError

# Bounds of the continuous models in the kit (ngspice finds no bin outside them)
DEVICES = {
    "nfet_01v8": {"lmin": 0.15, "ring": "pplus"},
    "nfet_01v8_lvt": {"lmin": 0.15, "ring": "pplus"},
    "pfet_01v8": {"lmin": 0.15, "ring": "nwell"},
    "pfet_01v8_lvt": {"lmin": 0.35, "ring": "nwell"},
}
WMIN = 0.42
WMAX = 100.0
LMAX = 20.0
GRID = 0.005
FINGERS_MAX = 32
DUMMIES_MAX = 4
# DC current a set may name for one pin, in mA
CURRENT_MAX = 20.0

# fields a set may leave out
OPTIONAL = ("currents",)


class UnitArray:
    """Units of one transistor on one pitch, with dummy units at each row end."""

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def units(self):
        """(group, column, row) of every unit, dummies included."""
        placed = []
        for y, row in enumerate(self.rows):
            line = "D" * self.dummies + row + "D" * self.dummies
            placed.extend((group, x, y) for x, group in enumerate(line))
        return placed

    @property
    def dummy_count(self):
        return 2 * self.dummies * len(self.rows)


class DummyRing:
    """Units of a pattern on one grid, inside rings of dummy units."""

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def columns(self):
        return len(self.rows[0]) + 2 * self.dummies

    @property
    def row_count(self):
        return len(self.rows) + 2 * self.dummies

    @property
    def units(self):
        """(group, column, row) of every unit, the dummy ring ('D') included."""
        placed = []
        for y in range(self.row_count):
            for x in range(self.columns):
                inner_x, inner_y = x - self.dummies, y - self.dummies
                inside = 0 <= inner_y < len(self.rows) and 0 <= inner_x < len(self.rows[0])
                placed.append((self.rows[inner_y][inner_x] if inside else "D", x, y))
        return placed

    @property
    def dummy_count(self):
        return self.columns * self.row_count - sum(count for _, count in self.groups)


def number(cell, field, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(cell, field, f"{value!r} is not a number")
    if not math.isfinite(value):
        raise ParamError(cell, field, f"{value!r} is not finite")
    if kind is int and not float(value).is_integer():
        raise ParamError(cell, field, f"{value!r} is not a whole number")
    return kind(value)


def bounded(cell, field, value, low, high, unit=""):
    if value < low:
        raise ParamError(cell, field, f"{value}{unit} is below the minimum of {low}{unit}")
    if value > high:
        raise ParamError(cell, field, f"{value}{unit} is above the maximum of {high}{unit}")
    return value


def on_grid(cell, field, value):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise ParamError(cell, field, f"{value} um is off the {GRID} um grid")
    return steps * GRID


def centroid(pattern, group):
    """Mean (column, row) of a group's units in a pattern, as exact fractions."""
    spots = [(x, y) for y, row in enumerate(pattern.split("/"))
             for x, letter in enumerate(row) if letter == group]
    return (Fraction(sum(x for x, _ in spots), len(spots)),
            Fraction(sum(y for _, y in spots), len(spots)))


def pattern_rows(cell, pattern, letters):
    """Rows of a pattern of equal length that uses only the given letters."""
    if not isinstance(pattern, str) or not pattern:
        raise ParamError(cell, "pattern", f"{pattern!r} is not a pattern of rows")
    rows = pattern.split("/")
    if any(set(row) - set(letters) or not row for row in rows):
        raise ParamError(cell, "pattern", f"{pattern!r} holds a letter other than "
                         f"{', '.join(letters)}, or an empty row")
    if len({len(row) for row in rows}) != 1:
        raise ParamError(cell, "pattern", f"{pattern!r} has rows of unequal length")
    return rows


def group_units(cell, field, groups, letters, most):
    """(letter, units) of a table of group letters, each with 1 to most units."""
    if not isinstance(groups, dict) or not groups:
        raise ParamError(cell, field, f"{groups!r} is not a table of group letters to unit counts")
    checked = []
    for letter in sorted(groups):
        if len(letter) != 1 or letter not in letters:
            raise ParamError(cell, field, f"{letter!r} is not a group letter (one of {letters})")
        name = f"{field}.{letter}"
        checked.append((letter, bounded(cell, name, number(cell, name, groups[letter], int), 1, most)))
    return tuple(checked)


def centred_pattern(cell, pattern, groups):
    """A pattern that holds each group's units and puts every group's centroid at its middle."""
    rows = pattern_rows(cell, pattern, "".join(letter for letter, _ in groups))
    for letter, units in groups:
        if pattern.count(letter) != units:
            raise ParamError(cell, "pattern", f"{pattern!r} holds {pattern.count(letter)} units of "
                             f"{letter}, which has {units}")
    middle = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for letter, _ in groups:
        x, y = centroid(pattern, letter)
        if (x, y) != middle:
            raise ParamError(cell, "pattern", f"{pattern!r} puts the centroid of {letter} at "
                             f"({float(x)}, {float(y)}), not at the middle ({middle[0]}, {middle[1]})")
    return pattern


def table(data, names, kind):
    """The cell name of a parameter table, once every field is known and present."""
    if not isinstance(data, dict):
        raise ParamError("?", "(set)", "a parameter set must be a table of fields")
    cell = data.get("name")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise ParamError(str(cell), "name", f"{cell!r} is not a cell name")
    if data.get("kind", kind) != kind:
        raise ParamError(cell, "kind", f"{data['kind']!r} is not {kind!r}")
    for key in data:
        if key != "kind" and key not in names:
            raise ParamError(cell, key, "is not a field of this primitive")
    for key in names:
        if key not in data and key not in OPTIONAL:
            raise ParamError(cell, key, "is missing")
    return cell


class PinCurrents:
    """DC currents that a set names for its pins, so that the layout sizes their pads and vias."""

    def current(self, net):
        """mA drawn for a pin, zero where the set names none."""
        return dict(self.currents).get(net, 0.0)


def pin_currents(params, data):
    """The set with the (port, mA) pairs of its currents table, each port one of its own."""
    value = data.get("currents", {})
    cell = params.name
    if not isinstance(value, dict):
        raise ParamError(cell, "currents", f"{value!r} is not a table of ports to mA")
    checked = []
    for port in sorted(value):
        if port not in params.ports:
            raise ParamError(cell, "currents", f"{port!r} is not a port (ports {' '.join(params.ports)})")
        field = f"currents.{port}"
        checked.append((port, bounded(cell, field, number(cell, field, value[port], float), 0.0, CURRENT_MAX,
                                      " mA")))
    return replace(params, currents=tuple(checked))


def unit_device(cell, data):
    """device, w, l, fingers, dummies and guard of a set of unit transistors."""
    device = data["device"]
    if device not in DEVICES:
        raise ParamError(cell, "device", f"{device!r} is not one of {', '.join(DEVICES)}")
    w = on_grid(cell, "w", bounded(cell, "w", number(cell, "w", data["w"], float), WMIN, WMAX, " um"))
    lmin = DEVICES[device]["lmin"]
    l = on_grid(cell, "l", bounded(cell, "l", number(cell, "l", data["l"], float), lmin, LMAX, " um"))
    fingers = bounded(cell, "fingers", number(cell, "fingers", data["fingers"], int), 1, FINGERS_MAX)
    dummies = bounded(cell, "dummies", number(cell, "dummies", data["dummies"], int), 1, DUMMIES_MAX)
    guard = data["guard"]
    if guard != DEVICES[device]["ring"]:
        raise ParamError(cell, "guard", f"{guard!r} does not suit {device}, which needs "
                         f"{DEVICES[device]['ring']!r}")
    return device, w, l, fingers, dummies, guard


def load_table(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParamError(path.stem, "(file)", f"cannot read {path}: {error}") from error
