"""End dummies of the unit arrays, and the bodies on their net, in a built GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kiebit.checks.gds import (CheckError, Shapes, block_or_one_folder, counted, load_set, read_top, run_block,
                               run_each, run_folder)

# dummy net and whether the units also form columns, by kind of parameter set
ARRAYS = {
    "pair": ("b", False),
    "mirror": ("b", False),
    "resarray": ("sub", False),
    "caparray": ("sub", True),
    "pnparray": ("c", True),
}


@dataclass(frozen=True)
class Terminal:
    name: str
    x: float
    y: float
    nets: frozenset


@dataclass
class Body:
    box: db.Box
    size: tuple
    text: str
    terminals: list


@dataclass
class End:
    line: str
    side: str
    body: Body
    problems: list

    @property
    def place(self):
        return f"{self.side} end"


@dataclass
class Inner:
    line: str
    index: int
    body: Body
    problems: list

    @property
    def place(self):
        return f"body {self.index}"


@dataclass
class Result:
    cell: str
    dummy_net: str
    unit: str
    rows: int
    columns: int
    ends: list
    inner: list

    @property
    def failures(self):
        return [place for place in self.ends + self.inner if place.problems]

    @property
    def passed(self):
        return not self.failures


def _um(layout, value):
    return f"{value * layout.dbu:.3f}"


def _size_text(layout, box, gates=None):
    text = f"{_um(layout, box.width())} x {_um(layout, box.height())} um"
    if gates is not None:
        text += f" with {gates} gate{'s' if gates != 1 else ''}"
    return text


def _terminal(layout, name, polygon, nets):
    centre = polygon.bbox().to_dtype(layout.dbu).center()
    region = db.Region(polygon)
    reached = frozenset(label for label, net in nets.items() if not region.overlapping(net[name[1]]).is_empty())
    return Terminal(name[0], centre.x, centre.y, reached)


def _bodies(shapes, kind, nets):
    layout = shapes.layout
    conductors = shapes.conductors
    bodies = []
    if kind in ("pair", "mirror"):
        for piece in shapes.diffusion.each():
            region = db.Region(piece)
            gates = shapes.gates.interacting(region)
            if gates.is_empty():
                continue
            box = piece.bbox()
            terminals = [_terminal(layout, ("gate", "poly"), poly, nets)
                         for poly in conductors["poly"].overlapping(gates).each()]
            terminals += [_terminal(layout, ("diffusion", "sd"), sd, nets)
                          for sd in conductors["sd"].inside(region).each()]
            size = (box.width(), box.height(), gates.count())
            bodies.append(Body(box, size, _size_text(layout, box, gates.count()), terminals))
    elif kind == "resarray":
        for piece in shapes.resistors.each():
            box = piece.bbox()
            terminals = [_terminal(layout, ("end", "poly"), end, nets)
                         for end in conductors["poly"].interacting(db.Region(piece)).each()]
            bodies.append(Body(box, (box.width(), box.height()), _size_text(layout, box), terminals))
    elif kind == "pnparray":
        # The collector is the substrate tap that every unit shares, so it
        # tells a dummy from a unit in no way and is left out.
        for piece in shapes.emitters.each():
            box = piece.bbox()
            well = shapes.wells.interacting(db.Region(piece))
            terminals = [_terminal(layout, ("emitter", "sd"), piece, nets)]
            terminals += [_terminal(layout, ("base", "tap"), tap, nets)
                          for tap in conductors["tap"].inside(well).each()]
            bodies.append(Body(box, (box.width(), box.height()), _size_text(layout, box), terminals))
    else:
        for piece in shapes.plates.each():
            box = piece.bbox()
            terminals = [_terminal(layout, ("top plate", "capm"), piece, nets)]
            terminals += [_terminal(layout, ("bottom plate", "met3"), plate, nets)
                          for plate in conductors["met3"].overlapping(db.Region(piece)).each()]
            bodies.append(Body(box, (box.width(), box.height()), _size_text(layout, box), terminals))
    return bodies


def _lines(bodies, axis):
    """Rows from the bottom (axis "y") or columns from the left (axis "x"), each a run of overlapping extents."""
    def extent(body):
        return (body.box.bottom, body.box.top) if axis == "y" else (body.box.left, body.box.right)

    lines = []
    reach = None
    for body in sorted(bodies, key=extent):
        low, high = extent(body)
        if reach is None or low >= reach:
            lines.append([])
            reach = high
        lines[-1].append(body)
        reach = max(reach, high)
    across = (lambda body: body.box.center().x) if axis == "y" else (lambda body: body.box.center().y)
    return [sorted(line, key=across) for line in lines]


def _names(items):
    items = sorted(items)
    if len(items) == 1:
        return items[0]
    return ", ".join(items[:-1]) + " and " + items[-1]


def _problems(layout, body, dummy_net, unit_size, unit_text):
    centre = body.box.to_dtype(layout.dbu).center()
    where = f"({centre.x:.3f}, {centre.y:.3f}) um"
    problems = []

    if not body.terminals:
        return [f"the body at {where} has no terminal"]
    # An inner end of a series chain reaches no port, so one signal net and
    # no dummy net is enough to make a body a unit.
    nets = set().union(*(terminal.nets for terminal in body.terminals))
    if nets and dummy_net not in nets:
        problems.append(f"no dummy, the outermost body at {where} is a unit on {_names(nets)}")
    else:
        tied = {}
        for terminal in body.terminals:
            if not terminal.nets:
                problems.append(f"the dummy at {where} has its {terminal.name} at "
                                f"({terminal.x:.3f}, {terminal.y:.3f}) um on no port label")
            elif terminal.nets != {dummy_net}:
                tied.setdefault(terminal.nets, set()).add(terminal.name)
        for nets, names in tied.items():
            problems.append(f"the dummy at {where} has its {_names(names)} on {_names(nets)}")
    if body.size != unit_size:
        problems.append(f"the body at {where} is {body.text}, the units are {unit_text}")
    return problems


def _reached(layout, body, dummy_net):
    """Terminals of a body between the ends that the dummy net reaches, unless the body is a dummy.

    A dummy has every terminal on the dummy net alone, and the dummy net must
    reach dummies alone. A join to a node that no port labels (an inner end
    of a series chain) shows only here, because that node is on no other net.
    """
    off = [terminal for terminal in body.terminals if terminal.nets != {dummy_net}]
    if not off:
        return []
    labels = set().union(*(terminal.nets for terminal in off)) - {dummy_net}
    nets = [f"on {_names(labels)}"] if labels else []
    if any(not terminal.nets for terminal in off):
        nets.append("on no port label")
    which = f"{'a terminal' if len(off) == 1 else 'terminals'} {' and '.join(nets)}"

    centre = body.box.to_dtype(layout.dbu).center()
    problems = []
    for terminal in sorted(body.terminals, key=lambda terminal: (terminal.x, terminal.y, terminal.name)):
        if dummy_net in terminal.nets:
            problems.append(f"{dummy_net} reaches the {terminal.name} at ({terminal.x:.3f}, {terminal.y:.3f}) um "
                            f"of the body at ({centre.x:.3f}, {centre.y:.3f}) um, which has {which}")
    return problems


def _short_line(layout, word, side, body, found):
    """In a grid, an end dummy that stops short of the outermost end of every other line.

    A corner taken out of a dummy ring leaves its row and column ending in
    the next dummy, so only the missing position shows that it is gone.
    """
    edge = {"left": lambda box: box.left, "right": lambda box: box.right,
            "bottom": lambda box: box.bottom, "top": lambda box: box.top}[side]
    pick = min if side in ("left", "bottom") else max
    outermost = pick(edge(line[0 if side in ("left", "bottom") else -1].box) for line in found)
    if edge(body.box) == outermost:
        return []
    centre = body.box.to_dtype(layout.dbu).center()
    return [f"the outermost position is empty, the {word} ends in the dummy at ({centre.x:.3f}, {centre.y:.3f}) um, "
            f"{_um(layout, abs(edge(body.box) - outermost))} um short of the other {word}s' {side} end"]


def check(path, kind, cell_name=None):
    if kind not in ARRAYS:
        raise CheckError(f"no end dummies are known for kind {kind!r}")
    layout, cell = read_top(path, cell_name)
    return judge(layout, cell, kind)


def judge(layout, cell, kind):
    """The end dummies of an array of a kind, in a cell of a loaded layout."""
    if kind not in ARRAYS:
        raise CheckError(f"no end dummies are known for kind {kind!r}")
    dummy_net, grid = ARRAYS[kind]

    shapes = Shapes(layout, cell)
    attached, loose = shapes.labels()
    if not attached:
        raise CheckError(f"{cell.name}: no labelled ports on drawn shapes")
    for string, conductor in loose:
        if string == dummy_net:
            raise CheckError(f"{cell.name}: label {string} on {conductor} lies on no {conductor} shape")
    if dummy_net not in attached:
        raise CheckError(f"{cell.name}: no port is labelled {dummy_net}, the dummy net")
    nets = {label: shapes.trace(pieces) for label, pieces in attached.items()}

    bodies = _bodies(shapes, kind, nets)
    if not bodies:
        raise CheckError(f"{cell.name}: no unit bodies found for a {kind} array")

    # the units' size is the one size of every body on a signal net
    sizes = {}
    for body in bodies:
        if any(terminal.nets - {dummy_net} for terminal in body.terminals):
            sizes.setdefault(body.size, body.text)
    if not sizes:
        raise CheckError(f"{cell.name}: no body is on a signal net, so the units' size is not known")
    if len(sizes) > 1:
        raise CheckError(f"{cell.name}: the bodies on signal nets are of {len(sizes)} sizes "
                         f"({'; '.join(sorted(sizes.values()))})")
    (unit_size, unit_text), = sizes.items()

    ends = []
    lines = [("row", _lines(bodies, "y"), ("left", "right"))]
    if grid:
        lines.append(("column", _lines(bodies, "x"), ("bottom", "top")))
    for word, found, sides in lines:
        for index, line in enumerate(found):
            for side, body in zip(sides, (line[0], line[-1])):
                problems = _problems(layout, body, dummy_net, unit_size, unit_text)
                if grid and not problems:
                    problems = _short_line(layout, word, side, body, found)
                ends.append(End(f"{word} {index}", side, body, problems))

    # the end rule already holds every terminal of an end body to the dummy net
    at_ends = {id(end.body) for end in ends}
    inner = [Inner(f"row {row}", index, body, _reached(layout, body, dummy_net))
             for row, line in enumerate(lines[0][1])
             for index, body in enumerate(line) if id(body) not in at_ends]
    columns = len(lines[1][1]) if grid else 0
    return Result(cell.name, dummy_net, unit_text, len(lines[0][1]), columns, ends, inner)


def report(result):
    """The lines printed for one checked cell."""
    if result.passed:
        lines = counted(result.rows, "row") + (f" and {counted(result.columns, 'column')}" if result.columns else "")
        return [f"PASS {result.cell}: {lines}, every end a dummy of the units' size "
                f"({result.unit}) with every terminal on {result.dummy_net} alone, "
                f"and {result.dummy_net} on dummies alone"]
    return [f"FAIL {result.cell}: {place.line}, {place.place}: {problem}"
            for place in result.failures for problem in place.problems]


def array_kind(params_path):
    kind, params = load_set(params_path)
    if kind not in ARRAYS:
        raise CheckError(f"{params.name}: no end dummies are known for kind {kind!r}")
    return kind


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.checks.dummies",
                                     description="End dummies of unit arrays in a GDS.")
    parser.add_argument("gds", nargs="*", type=Path)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--primitives", type=Path, metavar="FOLDER", action="append",
                        help="take the kind of each NAME.gds from FOLDER/NAME.toml; "
                             "with --block, given once for each folder of the block's sets")
    source.add_argument("--kind", choices=ARRAYS, help="the kind of every array given")
    parser.add_argument("--layouts", type=Path, metavar="FOLDER",
                        help="instead of GDS files, check FOLDER/NAME.gds of every cell in --primitives "
                             "whose kind has end dummies")
    parser.add_argument("--block", type=Path, metavar="GDS",
                        help="instead of GDS files, check every cell of a --primitives set with end dummies "
                             "where the block places it")
    parser.add_argument("--cell", help="cell to check, or the block's top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    if block_or_one_folder(parser, args):
        return run_block(args.block, args.primitives, ARRAYS,
                         lambda layout, cell, kind, params: judge(layout, cell, kind), report, "has no end dummies",
                         args.cell)

    if args.layouts:
        return run_folder(args.primitives, args.layouts, ARRAYS,
                          lambda path, kind, params: check(path, kind, args.cell), report, "has no end dummies")

    def check_one(path):
        kind = array_kind(args.primitives / f"{path.stem}.toml") if args.primitives else args.kind
        return check(path, kind, args.cell)

    return run_each(args.gds, check_one, report)

if __name__ == "__main__":
    sys.exit(main())
