"""Parameter sets, Magic script text and GDS cases, as the tests use them."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kiebit.params import ParamError

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "primitives"
CASES = Path(__file__).parent / "cases"
GDS = "build/gds/cell.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic still writes a GDS of about a hundred bytes when gencell places nothing
LEAST_GDS = 1000


# parameter sets

class Variants:
    """A library cell's parameter set, and sets that differ from it in a few fields."""

    def __init__(self, cell, validate):
        self.good = tomllib.loads((PRIMITIVES / f"{cell}.toml").read_text())
        self.validate = validate

    def with_(self, **changes):
        return {**self.good, **changes}

    def valid(self, **changes):
        return self.validate(self.with_(**changes))

    def refused(self, field, **changes):
        with pytest.raises(ParamError) as error:
            self.validate(self.with_(**changes))
        assert error.value.field == field
        return str(error.value)


# Magic scripts

def painted(text, layer):
    return len(re.findall(rf"\n    paint {layer}\n", text))


def boxes(text, layer):
    """Every box painted on a layer, in nm."""
    found = re.findall(rf"box values (\S+)um (\S+)um (\S+)um (\S+)um\n    paint {layer}\n", text)
    return [tuple(round(float(value) * 1000) for value in box) for box in found]


def labels(text):
    return [(name, layer, int(index))
            for name, layer, index in re.findall(r"label (\S+) c (\S+)\n    port make (\d+)", text)]


def inside(box, rect):
    return rect.x0 <= box.x0 and box.x1 <= rect.x1 and rect.y0 <= box.y0 and box.y1 <= rect.y1


def assert_on_grid(text):
    for value in re.findall(r"(-?\d+\.\d+)um", text):
        assert round(float(value) * 1000) % 5 == 0, value


def assert_writes_gds(text):
    assert "gds write {build/gds/cell.gds}" in text
    assert text.rstrip().endswith("quit -noprompt")


# GDS cases

def _layer(layout, spec):
    layer, datatype = map(int, spec.split("/"))
    return layout.layer(layer, datatype)


def build_case(source, target):
    """Write the GDS of a case description.

    A description has one statement a line: `dbu UM`, `cell NAME` (later
    statements go into it), `rect LAYER/DATATYPE X1 Y1 X2 Y2`, `text
    LAYER/DATATYPE STRING X Y` and `place CELL X Y`, coordinates in database
    units. `#` starts a comment. Cells that are never placed are top cells.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None

    for number, line in enumerate(Path(source).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        keyword, args = words[0], words[1:]

        if keyword == "dbu" and len(args) == 1:
            layout.dbu = float(args[0])
        elif keyword == "cell" and len(args) == 1:
            cell = layout.cell(args[0]) if layout.has_cell(args[0]) else layout.create_cell(args[0])
        elif cell is None:
            raise ValueError(f"{where}: {keyword} before any cell")
        elif keyword == "rect" and len(args) == 5:
            cell.shapes(_layer(layout, args[0])).insert(db.Box(*map(int, args[1:])))
        elif keyword == "text" and len(args) == 4:
            position = db.Trans(db.Point(int(args[2]), int(args[3])))
            cell.shapes(_layer(layout, args[0])).insert(db.Text(args[1], position))
        elif keyword == "place" and len(args) == 3:
            if not layout.has_cell(args[0]):
                raise ValueError(f"{where}: cell {args[0]} is placed before it is described")
            child = layout.cell(args[0]).cell_index()
            cell.insert(db.CellInstArray(child, db.Trans(db.Point(int(args[1]), int(args[2])))))
        else:
            raise ValueError(f"{where}: cannot read {line.strip()!r}")

    layout.write(str(target))
    return target


def magic_built(script, folder):
    """The GDS that a Magic script writes as NAME.gds into folder, NAME being the script's stem."""
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    path = folder / f"{script.stem}.gds"
    if run.returncode != 0 or not path.is_file() or path.stat().st_size < LEAST_GDS:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-10:])
        raise RuntimeError(f"magic wrote no layout for {script.name} (exit {run.returncode}):\n{tail}")
    return path


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built; make layouts builds it")
    return path


def _one_instance(cell, point, where, x, y):
    hits = [instance for instance in cell.each_inst() if instance.bbox().contains(point)]
    if len(hits) != 1:
        raise ValueError(f"{where}: {len(hits)} instances hold ({x}, {y}), not one")
    return hits[0]


def _cut_all(layout, cell, layer, box):
    """The box taken out of a layer in the cell and in every cell below it, at each placement."""
    cuts = {}
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        local = db.Region(box).transformed(shapes.trans().inverted())
        cuts.setdefault(shapes.cell_index(), db.Region()).insert(local)
        shapes.next()
    for index, region in cuts.items():
        target = layout.cell(index).shapes(layer)
        kept = db.Region(target) - region
        target.clear()
        target.insert(kept)


def edit(source, folder, layouts=None):
    """Copy of a built GDS with the edits of a case applied.

    A case has one statement a line, coordinates in um: `gds CELL` (the built
    cell to edit, read from build/gds, or from the folder layouts when one is
    given), `remove X Y` (the one instance of the top cell whose box holds the
    point), `move X Y DX DY` (that instance, moved), `delete LAYER/DATATYPE X Y`
    (the one shape of the top cell on that layer whose box holds the point),
    `cut LAYER/DATATYPE X1 Y1 X2 Y2` (the box taken out of the top cell's shapes
    on that layer), `cut_all LAYER/DATATYPE X1 Y1 X2 Y2` (the box taken out of
    that layer in the top cell and in every cell below it, so a cell placed
    more than once loses the piece at every placement), `rect LAYER/DATATYPE X1
    Y1 X2 Y2` (a box added to the top cell) and `truncate BYTES` (the written
    file cut off after so many bytes). `#` starts a comment.
    """
    layout = cell = target = None
    keep = None
    for number, line in enumerate(source.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        keyword, args = words[0], words[1:]
        try:
            if keyword == "gds" and len(args) == 1:
                layout = db.Layout()
                layout.read(str(layouts / f"{args[0]}.gds" if layouts else built(args[0])))
                cell = layout.top_cells()[0]
                target = folder / f"{args[0]}.gds"
            elif cell is None:
                raise ValueError(f"{where}: {keyword} before the gds statement")
            elif keyword == "remove" and len(args) == 2:
                point = db.DPoint(float(args[0]), float(args[1])).to_itype(layout.dbu)
                _one_instance(cell, point, where, *args).delete()
            elif keyword == "move" and len(args) == 4:
                point = db.DPoint(float(args[0]), float(args[1])).to_itype(layout.dbu)
                _one_instance(cell, point, where, *args[:2]).transform(db.DTrans(float(args[2]), float(args[3])))
            elif keyword == "delete" and len(args) == 3:
                point = db.DPoint(float(args[1]), float(args[2])).to_itype(layout.dbu)
                shapes = cell.shapes(_layer(layout, args[0]))
                hits = [shape for shape in shapes.each() if shape.bbox().contains(point)]
                if len(hits) != 1:
                    raise ValueError(f"{where}: {len(hits)} shapes hold ({args[1]}, {args[2]}), not one")
                shapes.erase(hits[0])
            elif keyword == "cut" and len(args) == 5:
                shapes = cell.shapes(_layer(layout, args[0]))
                box = db.DBox(*map(float, args[1:])).to_itype(layout.dbu)
                kept = db.Region(shapes) - db.Region(box)
                shapes.clear()
                shapes.insert(kept)
            elif keyword == "cut_all" and len(args) == 5:
                _cut_all(layout, cell, _layer(layout, args[0]), db.DBox(*map(float, args[1:])).to_itype(layout.dbu))
            elif keyword == "rect" and len(args) == 5:
                cell.shapes(_layer(layout, args[0])).insert(db.DBox(*map(float, args[1:])))
            elif keyword == "truncate" and len(args) == 1:
                keep = int(args[0])
            else:
                raise ValueError(f"{where}: cannot read {line.strip()!r}")
        except (ValueError, RuntimeError) as error:
            if str(error).startswith(where):
                raise
            raise ValueError(f"{where}: cannot read {line.strip()!r}: {error}") from error
    if cell is None:
        raise ValueError(f"{source}: no gds statement")
    layout.write(str(target))
    if keep is not None:
        target.write_bytes(target.read_bytes()[:keep])
    return target


class CaseFolder:
    """The case descriptions and edits in one folder."""

    def __init__(self, path):
        self.path = path

    def drawn(self, name, folder):
        return build_case(self.path / f"{name}.txt", folder / f"{name}.gds")

    def edited(self, name, folder, layouts=None):
        return edit(self.path / f"{name}.txt", folder, layouts)


def flipped(path, axis):
    """Copy of a GDS mirrored left to right (axis "x") or top to bottom (axis "y")."""
    layout = db.Layout()
    layout.read(str(path))
    layout.transform(db.Trans(db.Trans.M90 if axis == "x" else db.Trans.M0))
    target = path.with_name(f"{path.stem}_flipped_{axis}.gds")
    layout.write(str(target))
    return target
