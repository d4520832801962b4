"""Parameter set of the current-mirror array."""

from dataclasses import dataclass, fields

from kiebit.params.common import UnitArray, bounded, centroid, load_table, number, pattern_rows, table, unit_device
from kiebit.params.errors import ParamError

UNITS_MAX = 64
REFERENCE = "R"
OUTPUT_LETTERS = "ABCEFGHJKLMNPQSTUVWXYZ"


@dataclass(frozen=True)
class MirrorParams(UnitArray):
    name: str
    device: str
    w: float
    l: float
    fingers: int
    reference: int
    outputs: tuple
    pattern: str
    dummies: int
    guard: str

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def ports(self):
        return ["ref"] + [f"d{letter.lower()}" for letter, _ in self.outputs] + ["s", "b"]

    def net(self, group):
        """Drain net of a group's units ('R' for the reference)."""
        return "ref" if group == REFERENCE else f"d{group.lower()}"

    def ratio(self, letter):
        return dict(self.outputs)[letter] / self.reference


def _units(cell, field, value):
    return bounded(cell, field, number(cell, field, value, int), 1, UNITS_MAX)


def _check_outputs(cell, outputs):
    if not isinstance(outputs, dict) or not outputs:
        raise ParamError(cell, "outputs", f"{outputs!r} is not a table of output groups")
    checked = []
    for letter in sorted(outputs):
        if len(letter) != 1 or letter not in OUTPUT_LETTERS:
            raise ParamError(cell, "outputs", f"{letter!r} is not an output letter "
                             f"(one of {OUTPUT_LETTERS})")
        checked.append((letter, _units(cell, f"outputs.{letter}", outputs[letter])))
    return tuple(checked)


def _check_pattern(cell, pattern, reference, outputs):
    groups = {REFERENCE: reference, **dict(outputs)}
    rows = pattern_rows(cell, pattern, "".join(groups))
    for letter, units in groups.items():
        if pattern.count(letter) != units:
            raise ParamError(cell, "pattern", f"{pattern!r} holds {pattern.count(letter)} units of "
                             f"{letter}, which has {units}")
    middle = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for letter in groups:
        x, y = centroid(pattern, letter)
        if (x, y) != middle:
            raise ParamError(cell, "pattern", f"{pattern!r} puts the centroid of {letter} at "
                             f"({float(x)}, {float(y)}), not at the middle ({middle[0]}, {middle[1]})")
    return pattern


def validate_mirror(data):
    """A MirrorParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(MirrorParams)], "mirror")
    device, w, l, fingers, dummies, guard = unit_device(cell, data)
    reference = _units(cell, "reference", data["reference"])
    outputs = _check_outputs(cell, data["outputs"])
    pattern = _check_pattern(cell, data["pattern"], reference, outputs)
    return MirrorParams(cell, device, w, l, fingers, reference, outputs, pattern, dummies, guard)


def load_mirror(path):
    return validate_mirror(load_table(path))
