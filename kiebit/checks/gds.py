"""GDS reading, port labels and connectivity shared by the layout checks."""

from pathlib import Path

import klayout.db as db

from kiebit.params import ParamError, load_kind

GDS_HEADER = b"\x00\x06\x00\x02"

# sky130 drawing layers (layer, datatype)
DIFF = (65, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
CAPM = (89, 44)
NWELL = (64, 20)
PNP_MARKER = (82, 44)
VIA3 = (70, 44)
DRAWN = {
    "tap": (65, 44),
    "li": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}

# cuts and the conductors each one joins; via3 is split at the MIM plate below
VIAS = [
    ((66, 44), ("poly", "sd", "tap", "li")),
    ((67, 44), ("li", "met1")),
    ((68, 44), ("met1", "met2")),
    ((69, 44), ("met2", "met3")),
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


# name prefix of the kit's own cells
KIT_CELLS = "sky130_fd_pr__"


class CheckError(Exception):
    """The check could not be made on this input."""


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


def flat(layout, cell, spec, kind=db.Region):
    index = layout.find_layer(*spec)
    if index is None:
        return kind()
    return kind(cell.begin_shapes_rec(index))


def texts(layout, cell, spec):
    """Texts of a layer, flattened, leaving out those inside the kit's fixed device cells.

    Such a cell (the pnp's, for one) carries the names of its own terminals
    (Emitter, Base, Collector), which name no net of the array.
    """
    found = db.Texts()
    index = layout.find_layer(*spec)
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and not layout.cell(shapes.cell_index()).name.startswith(KIT_CELLS):
            found.insert(shape.text.transformed(shapes.trans()))
        shapes.next()
    return found


def spot(region, layout):
    """Centre of the first polygon of a region, in um."""
    return next(region.each()).bbox().center().to_dtype(layout.dbu)


class Shapes:
    """Conductors, cuts and device bodies of a flattened cell.

    A res_high_po body is cut out of poly, so each end of a resistor is a net of
    its own, unless through_resistors joins the ends (as grouping a series chain
    needs). A MIM plate (capm) is a conductor that only via3 cuts on it reach.
    A pnp's emitter is the diffusion in an N-well under the pnp marker, and its
    base the taps in that well.
    """

    def __init__(self, layout, cell, through_resistors=False):
        self.layout = layout
        self.cell = cell
        diff = flat(layout, cell, DIFF).merged()
        poly = flat(layout, cell, POLY).merged()
        marker = flat(layout, cell, POLY_RESISTOR).merged()
        self.gates = (diff & poly).merged()
        self.diffusion = diff
        self.resistors = (poly & marker).merged()
        self.plates = flat(layout, cell, CAPM).merged()
        self.wells = flat(layout, cell, NWELL).merged()
        pnp = flat(layout, cell, PNP_MARKER).merged()
        self.emitters = diff.inside(self.wells).inside(pnp).not_interacting(poly)

        self.conductors = {
            "poly": poly if through_resistors else (poly - marker).merged(),
            "sd": (diff - poly).merged(),
            "capm": self.plates,
        }
        for name, spec in DRAWN.items():
            self.conductors[name] = flat(layout, cell, spec).merged()

        self.cuts = [(flat(layout, cell, spec).merged(), names) for spec, names in VIAS]
        via3 = flat(layout, cell, VIA3).merged()
        self.cuts.append(((via3 & self.plates).merged(), ("capm", "met4")))
        self.cuts.append(((via3 - self.plates).merged(), ("met3", "met4")))

    def labels(self):
        """Labels on drawn shapes as {text: [(conductor, shapes under it)]}, and loose (text, conductor)."""
        attached = {}
        loose = []
        for conductor, specs in LABELS.items():
            for spec in specs:
                for text in texts(self.layout, self.cell, spec).each():
                    under = self.conductors[conductor].interacting(db.Texts([text]))
                    if under.is_empty():
                        loose.append((text.string, conductor))
                    else:
                        attached.setdefault(text.string, []).append((conductor, under))
        return attached, loose

    def trace(self, start):
        """Every conductor polygon joined to the start polygons, layer by layer."""
        net = {name: db.Region() for name in self.conductors}
        for name, region in start:
            net[name] += region
        size = sum(region.area() for region in net.values())

        # Each round adds at least one polygon, so the polygon count bounds the rounds
        rounds = sum(region.count() for region in self.conductors.values()) + 1
        for _ in range(rounds):
            for cut, names in self.cuts:
                hit = db.Region()
                for name in names:
                    hit += cut.overlapping(net[name])
                if hit.is_empty():
                    continue
                for name in names:
                    net[name] = (net[name] + self.conductors[name].overlapping(hit)).merged()
            grown = sum(region.area() for region in net.values())
            if grown == size:
                return net
            size = grown
        raise CheckError("net tracing did not settle")


def load_set(params_path):
    """(kind, parameter set) of a file; a set that cannot be loaded is a CheckError."""
    try:
        return load_kind(params_path)
    except ParamError as error:
        raise CheckError(str(error)) from error


def counted(number, noun):
    return f"{number} {noun}{'s' if number != 1 else ''}"


def run_each(paths, check_one, report):
    """Check every file and print its report; 1 when any file fails or cannot be checked."""
    status = 0
    for path in paths:
        try:
            result = check_one(path)
        except CheckError as error:
            print(f"ERROR {path}: {error}")
            status = 1
            continue
        for line in report(result):
            print(line)
        if not result.passed:
            status = 1
    return status


def refuse_mixed_sources(parser, args):
    """A check takes GDS files, or a primitives folder with its layouts folder, never both."""
    if args.layouts and (args.gds or not args.primitives):
        parser.error("--layouts takes --primitives and no GDS files")
    if not args.layouts and not args.gds:
        parser.error("give GDS files, or --primitives and --layouts")


def run_folder(primitives, layouts, kinds, check_cell, report, without):
    """Check LAYOUTS/NAME.gds of every set in a primitives folder whose kind is one of kinds.

    Every set in the folder is loaded, so one that is garbled, of an unknown
    kind or a second set of one cell fails the run instead of dropping out of
    it. A cell of another kind is printed as SKIP, followed by without.
    Returns 1 on any failure or error.
    """
    primitives, layouts = Path(primitives), Path(layouts)
    if not primitives.is_dir():
        print(f"ERROR {primitives}: no such folder")
        return 1

    status = 0
    names = set()
    chosen = {}
    for params_path in sorted(primitives.glob("*.toml")):
        try:
            kind, params = load_set(params_path)
        except CheckError as error:
            print(f"ERROR {params_path}: {error}")
            status = 1
            continue
        if params.name in names:
            print(f"ERROR {params_path}: a second set of cell {params.name}")
            status = 1
            continue
        names.add(params.name)
        if kind in kinds:
            chosen[layouts / f"{params.name}.gds"] = (kind, params)
        else:
            print(f"SKIP {params.name}: kind {kind} {without}")
    if not chosen:
        print(f"ERROR {primitives}: no parameter set of kind {', '.join(kinds)}")
        return 1

    def check_one(path):
        kind, params = chosen[path]
        if not path.is_file():
            raise CheckError(f"no layout was built for {params.name}, of kind {kind}")
        return check_cell(path, kind, params)

    return max(status, run_each(chosen, check_one, report))
