"""Gate centroids of the matched groups in a built GDS."""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from kiebit.params import MirrorParams, PairParams, ParamError, load
from kiebit.params.mirror import REFERENCE

# Every matched set is drawn on the 5 nm grid, and two centroids count as one
# point only when they are less than half a step apart on each axis. Exactly
# half a step fails, because that is one unit of a two-unit group moved by a step.
GRID_NM = 5
LIMIT_NM = Fraction(GRID_NM, 2)

DEFAULT_GROUPS = {"A": "ga", "B": "gb"}
MODES = ("gate", "drain")

GDS_HEADER = b"\x00\x06\x00\x02"

# sky130 drawing layers (layer, datatype)
DIFF = (65, 20)
POLY = (66, 20)
DRAWN = {
    "tap": (65, 44),
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}

# cuts and the conductors each one joins
VIAS = [
    ((66, 44), ("poly", "sd", "tap", "li")),
    ((67, 44), ("li", "met1")),
    ((68, 44), ("met1", "met2")),
    ((69, 44), ("met2", "met3")),
    ((70, 44), ("met3", "met4")),
    ((71, 44), ("met4", "met5")),
]

# Magic writes a label's text on the text purpose (N/5, diff 65/6) and a port's
# box on the pin purpose (N/16); the tap's pin text goes on the tap layer itself.
# Text on the drawing purpose is read as well, as other writers put it there.
LABELS = {
    "sd": [(65, 6), (65, 16), (65, 20)],
    "tap": [(65, 5), (65, 44)],
    "poly": [(66, 5), (66, 16), (66, 20)],
    "li": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
    "met4": [(71, 5), (71, 16), (71, 20)],
    "met5": [(72, 5), (72, 16), (72, 20)],
}


class CheckError(Exception):
    """The check could not be made on this input."""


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


def read_top(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError("empty file")
    if head != GDS_HEADER:
        raise CheckError("not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS: {error}") from error

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError(f"no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError("holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"several top cells ({names}), name one with --cell")
    return layout, tops[0]


def _flat(layout, cell, spec, kind=db.Region):
    index = layout.find_layer(*spec)
    if index is None:
        return kind()
    return kind(cell.begin_shapes_rec(index))


def _conductors(layout, cell):
    diff = _flat(layout, cell, DIFF).merged()
    poly = _flat(layout, cell, POLY).merged()
    conductors = {"poly": poly, "sd": (diff - poly).merged()}
    for name, spec in DRAWN.items():
        conductors[name] = _flat(layout, cell, spec).merged()
    gates = (diff & poly).merged()
    return conductors, gates


def _labels(layout, cell):
    """(text, conductor, Texts of one) for every label in the flattened cell."""
    found = []
    for conductor, specs in LABELS.items():
        for spec in specs:
            for text in _flat(layout, cell, spec, db.Texts).each():
                found.append((text.string, conductor, db.Texts([text])))
    return found


def _trace(start, conductors, cuts):
    """Every conductor polygon joined to the start polygons, layer by layer."""
    net = {name: db.Region() for name in conductors}
    for name, region in start:
        net[name] += region
    size = sum(region.area() for region in net.values())

    # Each round adds at least one polygon, so the polygon count bounds the rounds
    rounds = sum(region.count() for region in conductors.values()) + 1
    for _ in range(rounds):
        for cut, names in cuts:
            hit = db.Region()
            for name in names:
                hit += cut.overlapping(net[name])
            if hit.is_empty():
                continue
            for name in names:
                net[name] = (net[name] + conductors[name].overlapping(hit)).merged()
        grown = sum(region.area() for region in net.values())
        if grown == size:
            return net
        size = grown
    raise CheckError("net tracing did not settle")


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


def check(path, groups=None, cell_name=None, by="gate"):
    groups = dict(groups or DEFAULT_GROUPS)
    if by not in MODES:
        raise CheckError(f"groups are found by {' or '.join(MODES)}, not {by!r}")
    if len(groups) < 2:
        raise CheckError("a matched set needs two groups or more")
    if len(set(groups.values())) != len(groups):
        raise CheckError("two groups name the same label")

    layout, cell = read_top(path, cell_name)
    conductors, gates = _conductors(layout, cell)
    cuts = [(_flat(layout, cell, spec).merged(), names) for spec, names in VIAS]

    # ports and labels on drawn shapes
    attached = {}
    loose = []
    for string, conductor, text in _labels(layout, cell):
        under = conductors[conductor].interacting(text)
        if under.is_empty():
            loose.append((string, conductor))
            continue
        attached.setdefault(string, []).append((conductor, under))
    if not attached:
        raise CheckError(f"{cell.name}: no labelled ports on drawn shapes")
    for string, conductor in loose:
        if string in groups.values():
            raise CheckError(f"{cell.name}: label {string} on {conductor} lies on no {conductor} shape")

    # A unit whose drain is cut off would drop out of its group unseen, so by
    # drain every diffusion beside a gate must reach some port label.
    if by == "drain":
        labelled = _trace([piece for pieces in attached.values() for piece in pieces], conductors, cuts)
        stray = conductors["sd"].interacting(gates) - labelled["sd"]
        if not stray.is_empty():
            spot = _spot(stray, layout)
            raise CheckError(f"{cell.name}: the diffusion at ({spot.x:.3f}, {spot.y:.3f}) um "
                             f"beside a gate reaches no port label")

    # A pair's groups are the gates on ga and gb. A mirror's gates all share
    # ref's net, so its groups are the gates whose diffusion is on each drain port.
    members = {}
    for name, label in groups.items():
        if label not in attached:
            raise CheckError(f"{cell.name}: group {name} has no gates, no port is labelled {label}")
        net = _trace(attached[label], conductors, cuts)
        if by == "gate":
            members[name] = gates.overlapping(net["poly"])
        else:
            members[name] = gates.interacting(net["sd"])
        if members[name].is_empty():
            raise CheckError(f"{cell.name}: group {name} has no gates {'on' if by == 'gate' else 'beside'} "
                             f"the net labelled {label}")

    names = list(groups)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = members[first] & members[second]
            if not shared.is_empty():
                spot = _spot(shared, layout)
                raise CheckError(f"{cell.name}: the gate at ({spot.x:.3f}, {spot.y:.3f}) um "
                                 f"is on both {groups[first]} and {groups[second]}")

    # exact centroids
    placed = []
    for name, label in groups.items():
        area2, moment_x6, moment_y6 = _moments(members[name])
        placed.append(Group(name, label, members[name].count(), Fraction(area2, 2),
                            Fraction(moment_x6, 3 * area2), Fraction(moment_y6, 3 * area2)))
    grouped = sum(group.gates for group in placed)
    dbu_nm = Fraction(str(layout.dbu)) * 1000
    return Result(cell.name, dbu_nm, placed, gates.count() - grouped)


def _spot(region, layout):
    """Centre of the first polygon of a region, in um."""
    return next(region.each()).bbox().center().to_dtype(layout.dbu)


def _nm(value):
    return f"{float(value):+.4f}"


def report(result):
    """The lines printed for one checked cell."""
    first = result.groups[0]
    lines = []
    for group in result.groups[1:]:
        dx, dy = result.offset_nm(group)
        verdict = "FAIL" if group in result.failures else "PASS"
        lines.append(f"{verdict} {result.cell}: centroid of {group.name} ({group.label}, {group.gates} gates) "
                     f"minus {first.name} ({first.label}, {first.gates} gates) is "
                     f"dx {_nm(dx)} nm, dy {_nm(dy)} nm, limit under {float(LIMIT_NM)} nm an axis")
    return lines


def matched_set(params_path):
    """Groups and grouping of a primitive, from its parameter set's kind and ports."""
    try:
        params = load(params_path)
    except ParamError as error:
        raise CheckError(str(error)) from error
    if isinstance(params, PairParams):
        return dict(DEFAULT_GROUPS), "gate"
    if isinstance(params, MirrorParams):
        letters = [REFERENCE] + [letter for letter, _ in params.outputs]
        return {letter: params.net(letter) for letter in letters}, "drain"
    raise CheckError(f"{params.name}: no matched set is known for {type(params).__name__}")


def _group_map(text):
    name, sep, label = text.partition("=")
    if not sep or not name or not label:
        raise argparse.ArgumentTypeError(f"{text!r} is not GROUP=LABEL")
    return name, label


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.checks.centroid",
                                     description="Gate centroids of matched groups in a GDS.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--group", action="append", type=_group_map, metavar="GROUP=LABEL",
                        help="a group and the port label of its gates or drains (default A=ga B=gb)")
    parser.add_argument("--by", choices=MODES, default="gate",
                        help="group the gates on each label's net, or those whose diffusion is on it")
    parser.add_argument("--primitives", type=Path, metavar="FOLDER",
                        help="take the groups and grouping of each NAME.gds from FOLDER/NAME.toml")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    if args.primitives and (args.group or args.by != "gate"):
        parser.error("--primitives takes the groups from the parameter sets, so --group and --by go without it")

    groups = DEFAULT_GROUPS
    if args.group:
        groups = {}
        for name, label in args.group:
            if name in groups:
                parser.error(f"group {name} named twice")
            groups[name] = label

    status = 0
    for path in args.gds:
        try:
            if args.primitives:
                groups, by = matched_set(args.primitives / f"{path.stem}.toml")
            else:
                by = args.by
            result = check(path, groups, args.cell, by)
        except CheckError as error:
            print(f"ERROR {path}: {error}")
            status = 1
            continue
        for line in report(result):
            print(line)
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
