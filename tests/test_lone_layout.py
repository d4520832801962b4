"""Lone devices of the mirror, capacitor and resistor arrays, drawn by Magic and checked."""

import importlib

import klayout.db as db
import pytest

from helpers import CASES, CaseFolder, magic_built
from kiebit.build import PRIMITIVES
from kiebit.checks import centroid, dummies, rings
from kiebit.checks.gds import KIT_CELLS, Shapes, read_top
from kiebit.params import load

LONE = CASES / "lone"
SETS = {path.stem: load(path) for path in sorted(LONE.glob("*.toml"))}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lone")
    for name, params in SETS.items():
        _, generator = PRIMITIVES[type(params).__name__]
        script = folder / f"{name}.tcl"
        script.write_text(importlib.import_module(generator).tcl(params, f"{name}.gds"))
        magic_built(script, folder)
    return folder


def test_case_folder_holds_the_three_kinds():
    assert sorted(SETS) == ["cap_lone", "mirror_lone_pfet", "res_lone"]


# what Magic drew
@pytest.mark.parametrize("name", sorted(SETS))
def test_every_unit_placed_and_every_port_labelled(layouts, name):
    params = SETS[name]
    layout, top = read_top(layouts / f"{name}.gds")
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert len(placed) == len(params.units)
    assert all(cell.startswith(KIT_CELLS) for cell in placed)
    attached, loose = Shapes(layout, top).labels()
    assert sorted(attached) == sorted(params.ports)
    assert loose == []


def test_lone_mirror_ref_reaches_every_gate_and_no_diffusion(layouts):
    layout, top = read_top(layouts / "mirror_lone_pfet.gds")
    shapes = Shapes(layout, top)
    attached, _ = shapes.labels()
    ref = shapes.trace(attached["ref"])
    assert ref["sd"].is_empty()
    drains = shapes.trace(attached["da"])["sd"]
    units = shapes.gates.interacting(drains)
    assert units.count() == 4 * 2
    assert units.not_overlapping(ref["poly"]).is_empty()


def test_lone_capacitor_has_one_top_plate_net(layouts):
    layout, top = read_top(layouts / "cap_lone.gds")
    shapes = Shapes(layout, top)
    attached, _ = shapes.labels()
    assert "tb" not in attached
    assert shapes.plates.overlapping(shapes.trace(attached["ta"])["capm"]).count() == 4


# the project's layout checks on the case folder
@pytest.mark.parametrize("check, lines", [
    (centroid, [
        "PASS cap_lone: centroid of D (sub, 12 plates) minus A (ta, 4 plates) is dx +0.0000 nm, dy +0.0000 nm, "
        "limit under 2.5 nm an axis",
        "PASS mirror_lone_pfet: centroid of D (b, 8 gates) minus A (da, 8 gates) is dx +0.0000 nm, "
        "dy +0.0000 nm, limit under 2.5 nm an axis",
        "PASS res_lone: centroid of D (sub, 2 bodies) minus A (pa/na, 1 body) is dx +0.0000 nm, dy +0.0000 nm, "
        "limit under 2.5 nm an axis",
    ]),
    (dummies, [
        "PASS cap_lone: 4 rows and 4 columns, every end a dummy of the units' size (5.000 x 5.000 um) "
        "with every terminal on sub alone, and sub on dummies alone",
        "PASS mirror_lone_pfet: 2 rows, every end a dummy of the units' size (2.870 x 4.000 um with 2 gates) "
        "with every terminal on b alone, and b on dummies alone",
        "PASS res_lone: 1 row, every end a dummy of the units' size (2.850 x 5.000 um) "
        "with every terminal on sub alone, and sub on dummies alone",
    ]),
    (rings, [
        "SKIP cap_lone: kind caparray is drawn without a ring",
        "PASS mirror_lone_pfet: 1 ring, one polygon with one hole, holding 8 devices",
        "PASS res_lone: 1 ring, one polygon with one hole, holding 3 devices",
    ]),
])
def test_layout_checks_pass(layouts, capsys, check, lines):
    assert check.main(["--primitives", str(LONE), "--layouts", str(layouts)]) == 0
    assert capsys.readouterr().out.splitlines() == lines


def test_lone_body_moved_one_step_fails(layouts, tmp_path):
    moved = CaseFolder(LONE).edited("res_lone_a_moved", tmp_path, layouts)
    groups, by = centroid.matched_set(LONE / "res_lone.toml")
    result = centroid.check(moved, groups, by=by)
    assert not result.passed
    assert result.offset_nm(result.groups[1]) == (-5, 0)
