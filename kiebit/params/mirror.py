"""Parameter set of the current-mirror array."""

from dataclasses import dataclass, fields

from kiebit.params.common import (PinCurrents, UnitArray, bounded, centred_pattern, group_units, load_table, number,
                                  pin_currents, table, unit_device)
from kiebit.params.errors import ParamError

UNITS_MAX = 64
REFERENCE = "R"
OUTPUT_LETTERS = "ABCEFGHJKLMNPQSTUVWXYZ"


@dataclass(frozen=True)
class MirrorParams(UnitArray, PinCurrents):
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
    currents: tuple = ()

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
        if not self.reference:
            raise ValueError(f"{self.name} has no reference units, so its outputs have no ratio")
        return dict(self.outputs)[letter] / self.reference


def _units(cell, field, value, least=1):
    return bounded(cell, field, number(cell, field, value, int), least, UNITS_MAX)


def validate_mirror(data):
    """A MirrorParams from a mapping, or a ParamError naming the field and the bound."""
    cell = table(data, [f.name for f in fields(MirrorParams)], "mirror")
    device, w, l, fingers, dummies, guard = unit_device(cell, data)
    reference = _units(cell, "reference", data["reference"], least=0)
    outputs = group_units(cell, "outputs", data["outputs"], OUTPUT_LETTERS, UNITS_MAX)

    # Without reference units ref is only the outputs' common gate, driven from outside.
    groups = outputs
    if reference:
        groups = ((REFERENCE, reference),) + outputs
    elif isinstance(data["pattern"], str) and REFERENCE in data["pattern"]:
        raise ParamError(cell, "pattern", f"{data['pattern']!r} holds {REFERENCE}, "
                         "but a mirror with a reference of 0 has no reference units")
    pattern = centred_pattern(cell, data["pattern"], groups)
    return pin_currents(MirrorParams(cell, device, w, l, fingers, reference, outputs, pattern, dummies, guard), data)


def load_mirror(path):
    return validate_mirror(load_table(path))
