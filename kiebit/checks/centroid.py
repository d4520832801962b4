"""Centroids of the matched groups in a built GDS."""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from kiebit.checks.dummies import ARRAYS
from kiebit.checks.gds import (CAPM, DIFF, PNP_MARKER, POLY, POLY_RESISTOR, CheckError, Shapes, block_or_one_folder,
                               load_set, read_top, run_block, run_each, run_folder, spot)
from kiebit.params.mirror import REFERENCE

# Every matched set is drawn on the 5 nm grid, and two centroids count as one
# point only when they are less than half a step apart on each axis. Exactly
# half a step fails, because that is one unit of a two-unit group moved by a step.
GRID_NM = 5
LIMIT_NM = Fraction(GRID_NM, 2)

DEFAULT_GROUPS = {"A": "ga", "B": "gb"}

# layers that draw a unit, the only ones taken from above a placed primitive
UNIT_LAYERS = (DIFF, POLY, POLY_RESISTOR, CAPM, PNP_MARKER)

# Groups and grouping by kind of parameter set: a pair's gates by gate net,
# resistor bodies by the ends they reach, MIM units by their top plate and pnp
# units by their emitter. A mirror's groups are its reference and outputs, and
# its gates are grouped by drain. Mirror, resistor and capacitor groups are
# read from each parameter set.
MATCHED = {
    "pair": (DEFAULT_GROUPS, "gate"),
    "mirror": (None, "drain"),
    "resarray": (None, "resistor"),
    "caparray": (None, "plate"),
    "pnparray": ({"S": "e1", "E": "e8"}, "emitter"),
}
DUMMIES = "D"
MODES = ("gate", "drain", "resistor", "plate", "emitter")
NOUNS = {"gate": "gates", "drain": "gates", "resistor": "bodies", "plate": "plates", "emitter": "emitters"}
SINGULAR = {"gates": "gate", "bodies": "body", "plates": "plate", "emitters": "emitter"}


@dataclass
class Group:
    name: str
    label: str
    gates: int
    area: Fraction
    x: Fraction
    y: Fraction


@dataclass
class Result:
    cell: str
    dbu_nm: Fraction
    groups: list
    others: int
    noun: str = "gates"

    def offset_nm(self, group):
        """(dx, dy) of a group's centroid from the first group's, in nm."""
        first = self.groups[0]
        return ((group.x - first.x) * self.dbu_nm, (group.y - first.y) * self.dbu_nm)

    @property
    def failures(self):
        return [group for group in self.groups[1:]
                if any(abs(d) >= LIMIT_NM for d in self.offset_nm(group))]

    @property
    def passed(self):
        return not self.failures


def _moments(region):
    """Twice the area and six times the first moments, all exact integers."""
    area2 = moment_x6 = moment_y6 = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for index, points in enumerate(contours):
            a = mx = my = 0
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                a += cross
                mx += (here.x + there.x) * cross
                my += (here.y + there.y) * cross
            sign = 1 if a > 0 else -1
            if index:
                sign = -sign
            area2 += sign * a
            moment_x6 += sign * mx
            moment_y6 += sign * my
    return area2, moment_x6, moment_y6


def _labels(groups, by):
    """Every port label that the groups name; a grouping or group map that cannot be used is a CheckError."""
    if by not in MODES:
        raise CheckError(f"groups are found by {', '.join(MODES)}, not {by!r}")
    if len(groups) < 2:
        raise CheckError("a matched set needs two groups or more")
    named = [label for value in groups.values() for label in value.split("/")]
    if len(set(named)) != len(named):
        raise CheckError("two groups name the same label")
    return named


def check(path, groups=None, cell_name=None, by="gate"):
    groups = dict(groups or DEFAULT_GROUPS)
    _labels(groups, by)
    layout, cell = read_top(path, cell_name)
    return judge(layout, cell, groups, by)


def judge(layout, cell, groups=None, by="gate"):
    """The centroids of the groups in a cell of a loaded layout."""
    groups = dict(groups or DEFAULT_GROUPS)
    named = _labels(groups, by)
    noun = NOUNS[by]
    single = SINGULAR[noun]

    shapes = Shapes(layout, cell, through_resistors=by == "resistor")
    conductors = shapes.conductors
    units = {"gate": shapes.gates, "drain": shapes.gates, "resistor": shapes.resistors,
             "plate": shapes.plates, "emitter": shapes.emitters}[by]

    # ports and labels on drawn shapes
    attached, loose = shapes.labels()
    if not attached:
        raise CheckError(f"{cell.name}: no labelled ports on drawn shapes")
    for string, conductor in loose:
        if string in named:
            raise CheckError(f"{cell.name}: label {string} on {conductor} lies on no {conductor} shape")

    # A unit whose drain is cut off would drop out of its group unseen, so by
    # drain every diffusion beside a gate must reach some port label.
    if by == "drain":
        labelled = shapes.trace([piece for pieces in attached.values() for piece in pieces])
        stray = conductors["sd"].interacting(shapes.gates) - labelled["sd"]
        if not stray.is_empty():
            where = spot(stray, layout)
            raise CheckError(f"{cell.name}: the diffusion at ({where.x:.3f}, {where.y:.3f}) um "
                             f"beside a gate reaches no port label")

    # A pair's groups are the gates on ga and gb. A mirror's gates all share
    # ref's net, so its groups are the gates whose diffusion is on each drain
    # port. Resistors are traced through their bodies, so the inner bodies of a
    # series chain join the group of its ends.
    members = {}
    for name, value in groups.items():
        start = []
        for label in value.split("/"):
            if label not in attached:
                raise CheckError(f"{cell.name}: group {name} has no {noun}, no port is labelled {label}")
            start += attached[label]
        net = shapes.trace(start)
        if by == "gate":
            members[name] = units.overlapping(net["poly"])
        elif by == "drain":
            members[name] = units.interacting(net["sd"])
        elif by == "resistor":
            members[name] = units.overlapping(net["poly"])
        elif by == "emitter":
            members[name] = units.overlapping(net["sd"])
        else:
            members[name] = units.overlapping(net["capm"])
        if members[name].is_empty():
            where = "beside" if by == "drain" else "on"
            raise CheckError(f"{cell.name}: group {name} has no {noun} {where} the net labelled {value}")

    names = list(groups)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = members[first] & members[second]
            if not shared.is_empty():
                where = spot(shared, layout)
                raise CheckError(f"{cell.name}: the {single} at ({where.x:.3f}, {where.y:.3f}) um "
                                 f"is on both {groups[first]} and {groups[second]}")

    # exact centroids
    placed = []
    for name, label in groups.items():
        area2, moment_x6, moment_y6 = _moments(members[name])
        placed.append(Group(name, label, members[name].count(), Fraction(area2, 2),
                            Fraction(moment_x6, 3 * area2), Fraction(moment_y6, 3 * area2)))
    grouped = sum(group.gates for group in placed)
    dbu_nm = Fraction(str(layout.dbu)) * 1000
    return Result(cell.name, dbu_nm, placed, units.count() - grouped, noun)


def _nm(value):
    return f"{float(value):+.4f}"


def report(result):
    """The lines printed for one checked cell."""
    def units(group):
        return f"{group.gates} {result.noun if group.gates != 1 else SINGULAR[result.noun]}"

    first = result.groups[0]
    lines = []
    for group in result.groups[1:]:
        dx, dy = result.offset_nm(group)
        verdict = "FAIL" if group in result.failures else "PASS"
        lines.append(f"{verdict} {result.cell}: centroid of {group.name} ({group.label}, {units(group)}) "
                     f"minus {first.name} ({first.label}, {units(first)}) is "
                     f"dx {_nm(dx)} nm, dy {_nm(dy)} nm, limit under {float(LIMIT_NM)} nm an axis")
    return lines


def groups_of(kind, params):
    """Groups and grouping of a loaded parameter set of a kind in MATCHED."""
    if kind not in MATCHED:
        raise CheckError(f"{params.name}: no matched set is known for kind {kind!r}")
    groups, by = MATCHED[kind]
    if kind == "mirror":
        letters = ([REFERENCE] if params.reference else []) + [letter for letter, _ in params.outputs]
        groups = {letter: params.net(letter) for letter in letters}
    elif kind == "resarray":
        groups = {letter: f"p{letter.lower()}/n{letter.lower()}" for letter, _ in params.groups}
    elif kind == "caparray":
        groups = {letter: params.net(letter) for letter, _ in params.groups}

    # A lone device is held to its dummies, which are placed about the array's middle.
    groups = dict(groups)
    if len(groups) == 1:
        groups[DUMMIES] = ARRAYS[kind][0]
    return groups, by


def matched_set(params_path):
    """Groups and grouping of a primitive, from its parameter set's kind and ports."""
    return groups_of(*load_set(params_path))


def _group_map(text):
    name, sep, label = text.partition("=")
    if not sep or not name or not label:
        raise argparse.ArgumentTypeError(f"{text!r} is not GROUP=LABEL")
    return name, label


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.checks.centroid",
                                     description="Centroids of matched groups in a GDS.")
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--group", action="append", type=_group_map, metavar="GROUP=LABEL",
                        help="a group and the port label of its units, several joined by / "
                             "(default A=ga B=gb)")
    parser.add_argument("--by", choices=MODES, default="gate",
                        help="group the gates on each label's net or those whose diffusion is on it, "
                             "the resistor bodies that reach it, the MIM units whose top plate is on it, "
                             "or the pnp units whose emitter is on it")
    parser.add_argument("--primitives", type=Path, metavar="FOLDER", action="append",
                        help="take the groups and grouping of each NAME.gds from FOLDER/NAME.toml; "
                             "with --block, given once for each folder of the block's sets")
    parser.add_argument("--layouts", type=Path, metavar="FOLDER",
                        help="instead of GDS files, check FOLDER/NAME.gds of every cell in --primitives "
                             "whose kind has a matched set")
    parser.add_argument("--block", type=Path, metavar="GDS",
                        help="instead of GDS files, check every cell of a --primitives set with a matched set "
                             "where the block places it")
    parser.add_argument("--cell", help="cell to check, or the block's top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    if args.primitives and (args.group or args.by != "gate"):
        parser.error("--primitives takes the groups from the parameter sets, so --group and --by go without it")

    if block_or_one_folder(parser, args):
        def judge_placed(layout, cell, kind, params):
            return judge(layout, cell, *groups_of(kind, params))

        # The block's wiring joins groups by design (a network's junction, a replica's diode pins), so
        # only the layers that draw units are taken from above.
        return run_block(args.block, args.primitives, MATCHED, judge_placed, report, "has no matched set", args.cell,
                         UNIT_LAYERS)

    if args.layouts:
        def check_cell(path, kind, params):
            matched, by = groups_of(kind, params)
            return check(path, matched, args.cell, by)

        return run_folder(args.primitives, args.layouts, MATCHED, check_cell, report, "has no matched set")

    groups = DEFAULT_GROUPS
    if args.group:
        groups = {}
        for name, label in args.group:
            if name in groups:
                parser.error(f"group {name} named twice")
            groups[name] = label

    def check_one(path):
        if args.primitives:
            matched, by = matched_set(args.primitives / f"{path.stem}.toml")
            return check(path, matched, args.cell, by)
        return check(path, groups, args.cell, args.by)

    return run_each(args.gds, check_one, report)

if __name__ == "__main__":
    sys.exit(main())
