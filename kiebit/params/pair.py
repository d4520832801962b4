"""Parameter set of the matched transistor pair."""

import math
import tomllib
from dataclasses import dataclass, fields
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
MULTIPLICITY_MAX = 64
DUMMIES_MAX = 4


@dataclass(frozen=True)
class PairParams:
    name: str
    device: str
    w: float
    l: float
    fingers: int
    multiplicity: int
    pattern: str
    dummies: int
    guard: str

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def rows(self):
        """Unit rows, the tile repeated across until each side has its units."""
        tile = self.pattern.split("/")
        per_tile = sum(row.count("A") for row in tile)
        repeat = self.multiplicity // per_tile
        return [row * repeat for row in tile]

    @property
    def units(self):
        """(group, column, row) of every unit, dummies included, on one pitch."""
        placed = []
        for y, row in enumerate(self.rows):
            line = "D" * self.dummies + row + "D" * self.dummies
            placed.extend((group, x, y) for x, group in enumerate(line))
        return placed

    @property
    def dummy_count(self):
        return 2 * self.dummies * len(self.rows)


def _number(cell, field, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(cell, field, f"{value!r} is not a number")
    if kind is int and not float(value).is_integer():
        raise ParamError(cell, field, f"{value!r} is not a whole number")
    if not math.isfinite(value):
        raise ParamError(cell, field, f"{value!r} is not finite")
    return kind(value)


def _bounded(cell, field, value, low, high, unit=""):
    if value < low:
        raise ParamError(cell, field, f"{value}{unit} is below the minimum of {low}{unit}")
    if value > high:
        raise ParamError(cell, field, f"{value}{unit} is above the maximum of {high}{unit}")
    return value


def _on_grid(cell, field, value):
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


def _check_pattern(cell, pattern, multiplicity):
    if not isinstance(pattern, str) or not pattern:
        raise ParamError(cell, "pattern", f"{pattern!r} is not a pattern of rows")
    rows = pattern.split("/")
    if any(set(row) - {"A", "B"} or not row for row in rows):
        raise ParamError(cell, "pattern", f"{pattern!r} holds a letter other than A and B, or an empty row")
    if len({len(row) for row in rows}) != 1:
        raise ParamError(cell, "pattern", f"{pattern!r} has rows of unequal length")
    count_a = pattern.count("A")
    count_b = pattern.count("B")
    if count_a == 0 or count_b == 0:
        raise ParamError(cell, "pattern", f"{pattern!r} names a group with no units")
    if count_a != count_b:
        raise ParamError(cell, "pattern", f"{pattern!r} has {count_a} A and {count_b} B units")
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
    if not isinstance(data, dict):
        raise ParamError("?", "(set)", "a parameter set must be a table of fields")
    cell = data.get("name")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise ParamError(str(cell), "name", f"{cell!r} is not a cell name")
    known = {f.name for f in fields(PairParams)}
    for key in data:
        if key not in known:
            raise ParamError(cell, key, "is not a field of a pair")
    for key in known:
        if key not in data:
            raise ParamError(cell, key, "is missing")

    device = data["device"]
    if device not in DEVICES:
        raise ParamError(cell, "device", f"{device!r} is not one of {', '.join(DEVICES)}")
    w = _on_grid(cell, "w", _bounded(cell, "w", _number(cell, "w", data["w"], float), WMIN, WMAX, " um"))
    lmin = DEVICES[device]["lmin"]
    l = _on_grid(cell, "l", _bounded(cell, "l", _number(cell, "l", data["l"], float), lmin, LMAX, " um"))
    fingers = _bounded(cell, "fingers", _number(cell, "fingers", data["fingers"], int), 1, FINGERS_MAX)
    multiplicity = _bounded(cell, "multiplicity", _number(cell, "multiplicity", data["multiplicity"], int),
                            1, MULTIPLICITY_MAX)
    dummies = _bounded(cell, "dummies", _number(cell, "dummies", data["dummies"], int), 1, DUMMIES_MAX)
    pattern = _check_pattern(cell, data["pattern"], multiplicity)
    guard = data["guard"]
    if guard != DEVICES[device]["ring"]:
        raise ParamError(cell, "guard", f"{guard!r} does not suit {device}, which needs "
                         f"{DEVICES[device]['ring']!r}")
    return PairParams(cell, device, w, l, fingers, multiplicity, pattern, dummies, guard)


def load_pair(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParamError(path.stem, "(file)", f"cannot read {path}: {error}") from error
    return validate_pair(data)
