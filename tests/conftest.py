import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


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


def run_bench(bench, case, folder, temp=27):
    """Figures that a bench under benches/primitives prints at tt on a case netlist."""
    body = (ROOT / "benches" / "primitives" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = folder / f"{bench}.sp"
    deck.write_text(
        f"{bench} bench on {case}\n"
        f".lib {LIBRARY} tt\n"
        f".temp {temp}\n"
        ".param vdd=1.8\n"
        f".include {CASES / 'bench' / case}\n"
        f"{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}
