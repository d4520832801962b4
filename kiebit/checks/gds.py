"""GDS reading, port labels and connectivity shared by the layout checks."""

from dataclasses import dataclass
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


def load_sets(folders):
    """Every set of the folders as {cell name: (kind, set)}, and 1 when one fails to load or names a cell twice.

    Each failure is printed as an ERROR line.
    """
    status = 0
    sets = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            print(f"ERROR {folder}: no such folder")
            status = 1
            continue
        for params_path in sorted(folder.glob("*.toml")):
            try:
                kind, params = load_set(params_path)
            except CheckError as error:
                print(f"ERROR {params_path}: {error}")
                status = 1
                continue
            if params.name in sets:
                print(f"ERROR {params_path}: a second set of cell {params.name}")
                status = 1
                continue
            sets[params.name] = (kind, params)
    return sets, status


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

    sets, status = load_sets([primitives])
    chosen = {}
    for name, (kind, params) in sets.items():
        if kind in kinds:
            chosen[layouts / f"{name}.gds"] = (kind, params)
        else:
            print(f"SKIP {name}: kind {kind} {without}")
    if not chosen:
        print(f"ERROR {primitives}: no parameter set of kind {', '.join(kinds)}")
        return 1

    def check_one(path):
        kind, params = chosen[path]
        if not path.is_file():
            raise CheckError(f"no layout was built for {params.name}, of kind {kind}")
        return check_cell(path, kind, params)

    return max(status, run_each(chosen, check_one, report))


# blocks

# Magic writes an instance's name as GDS property 61
INSTANCE_NAME = 61


@dataclass
class Placement:
    path: str
    cell: db.Cell
    trans: db.ICplxTrans

    @property
    def title(self):
        return f"{self.path} ({self.cell.name})"


def placements(top, primitives):
    """Every placement of a primitive cell at any depth below top, and the cells that are neither.

    A placement's path runs from the top cell through the instance names, and
    its transformation takes the primitive's coordinates to the top cell's. A
    cell on the way that is no primitive is a block cell, and one that holds
    no primitive at all is returned as (path, cell name), because its
    parameter set is missing from the folders or it is not ours.
    """
    found, strangers = [], []

    def walk(cell, path, trans):
        held = False
        unnamed = {}
        for instance in cell.each_inst():
            child = instance.cell
            name = instance.property(INSTANCE_NAME)
            if name is None:
                unnamed[child.name] = unnamed.get(child.name, 0) + 1
                name = f"{child.name}#{unnamed[child.name]}"
            each = list(instance.cell_inst.each_cplx_trans())
            for index, step in enumerate(each):
                here = f"{path}/{name}" + (f"[{index}]" if len(each) > 1 else "")
                full = trans * step
                if child.name in primitives:
                    found.append(Placement(here, child, full))
                    held = True
                elif walk(child, here, full):
                    held = True
                else:
                    strangers.append((here, child.name))
        return held

    walk(top, top.name, db.ICplxTrans())
    return sorted(found, key=lambda placement: placement.path), strangers


def placed(layout, top, placement, primitives, above_layers=None):
    """A placed primitive as a layout of its own, in the primitive's coordinates, with the shapes above it.

    The shapes above are the polygons drawn outside every primitive cell (in
    the top cell, a block cell between or a cell of theirs) that touch the
    placement's box, each taken whole. Their texts are left out, so the
    primitive's nets are named by its own labels alone. above_layers, as
    (layer, datatype) pairs, keeps only those layers of the shapes above.
    """
    if not placement.trans.is_ortho() or placement.trans.is_mag():
        raise CheckError(f"placed as {placement.trans}, which is no turn by a multiple of 90 degrees "
                         "with or without a mirror at unit magnification")
    view = db.Layout()
    view.dbu = layout.dbu
    cell = view.create_cell(placement.cell.name)
    cell.copy_tree(placement.cell)
    above = view.create_cell("above")
    cell.insert(db.CellInstArray(above.cell_index(), db.Trans()))

    box = placement.cell.bbox().transformed(placement.trans)
    back = placement.trans.inverted()
    skipped = [layout.cell(name).cell_index() for name in primitives if layout.has_cell(name)]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if above_layers is not None and (info.layer, info.datatype) not in above_layers:
            continue
        shapes = top.begin_shapes_rec_touching(index, box)
        shapes.unselect_cells(skipped)
        region = db.Region(shapes).interacting(db.Region(box))
        if not region.is_empty():
            above.shapes(view.layer(layout.get_info(index))).insert(region.transformed(back))
    return view, cell


def run_block(block, folders, kinds, judge, report, without, cell_name=None, above_layers=None):
    """Judge every placement, in a block's GDS, of a primitive whose kind is one of kinds.

    The primitives are the cells named by the sets in folders. judge takes
    (layout, cell, kind, set) of a placement's view and returns the result
    that report prints. A placement of another kind is printed as SKIP,
    followed by without. Returns 1 on any failure or error, or when no
    placement is of the check's kinds.
    """
    sets, status = load_sets(folders)
    try:
        layout, top = read_top(block, cell_name)
    except CheckError as error:
        print(f"ERROR {block}: {error}")
        return 1

    found, strangers = placements(top, sets)
    for path, name in strangers:
        print(f"ERROR {path}: cell {name} is no primitive of the sets given and holds none")
        status = 1

    judged = 0
    for placement in found:
        kind, params = sets[placement.cell.name]
        if kind not in kinds:
            print(f"SKIP {placement.title}: kind {kind} {without}")
            continue
        judged += 1
        try:
            result = judge(*placed(layout, top, placement, sets, above_layers), kind, params)
        except CheckError as error:
            print(f"ERROR {placement.title}: {error}")
            status = 1
            continue
        result.cell = placement.title
        for line in report(result):
            print(line)
        if not result.passed:
            status = 1
    if not judged:
        print(f"ERROR {block}: no placed primitive of kind {', '.join(kinds)}")
        status = 1
    return status


def block_or_one_folder(parser, args):
    """True for a block, whose options are checked; otherwise args.primitives is left one folder or None."""
    if args.block:
        if args.gds or args.layouts:
            parser.error("--block takes --primitives folders and no GDS files or --layouts")
        if not args.primitives:
            parser.error("--block needs the --primitives folders of its cells' sets")
        return True
    if args.primitives and len(args.primitives) > 1:
        parser.error("several --primitives folders go with --block alone")
    args.primitives = args.primitives[0] if args.primitives else None
    refuse_mixed_sources(parser, args)
    return False
