from pathlib import Path

import klayout.db as db
import pytest

CASES = Path(__file__).parent / "cases"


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


def _layer(layout, spec):
    layer, datatype = spec.split("/")
    return layout.layer(int(layer), int(datatype))


@pytest.fixture
def case(tmp_path):
    def make(name):
        return build_case(CASES / "centroid" / f"{name}.txt", tmp_path / f"{name}.gds")
    return make
