"""Magic script of the pnp array, written without running Magic."""

import re
from pathlib import Path

import pytest

from helpers import GDS, Variants, assert_on_grid, assert_writes_gds, inside, labels
from kiebit.layout import pnparray
from kiebit.params import load_pnparray
from kiebit.params.pnparray import validate_pnparray

ROOT = Path(__file__).resolve().parent.parent
SETS = [{}, {"dummies": 2}, {"dummies": 4}]
params = Variants("pnp_array", validate_pnparray).valid


def script(**changes):
    return pnparray.tcl(params(**changes), GDS)


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_same_set_gives_same_script():
    path = ROOT / "primitives" / "pnp_array.toml"
    assert pnparray.tcl(load_pnparray(path), GDS) == pnparray.tcl(load_pnparray(path), GDS)


@pytest.mark.parametrize("changes", [{"dummies": 2}, {"name": "pnp_other"}])
def test_changed_set_gives_other_script(changes):
    assert script(**changes) != script()


@pytest.mark.parametrize("changes", SETS)
def test_every_unit_drawn_once(changes):
    cell = params(**changes)
    drawn = re.findall(r"magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 (\S+) ", pnparray.tcl(cell, GDS))
    assert sorted(drawn) == sorted(f"{group}_{column}_{row}" for group, column, row in cell.units)
    assert len(drawn) == cell.columns * cell.row_count


@pytest.mark.parametrize("changes", SETS)
def test_single_and_eight_wired_alike(changes):
    layout = pnparray.PnpArrayLayout(params(**changes))
    assert len(layout.signal) == 9

    def relative(unit, rects):
        return [rect.moved(-unit.x, -unit.y) for rect in rects]

    first = layout.signal[0]
    for unit in layout.signal:
        assert relative(unit, [layout.emitter_pad(unit), layout.emitter_vias(unit)]) == \
            relative(first, [layout.emitter_pad(first), layout.emitter_vias(first)])
        assert relative(unit, layout.base_ring(unit) + layout.base_contacts(unit)) == \
            relative(first, layout.base_ring(first) + layout.base_contacts(first))


@pytest.mark.parametrize("changes", SETS)
def test_single_track_leaves_clear_of_the_eight(changes):
    layout = pnparray.PnpArrayLayout(params(**changes))
    eight = layout.emitter_straps + [layout.emitter_pad(unit) for unit in layout.signal if unit.group == "E"]
    assert len(layout.emitter_straps) == 7
    assert not any(overlaps(track, rect) for track in layout.single_track for rect in eight)
    assert layout.single_track[1].y1 == layout.array.y1


@pytest.mark.parametrize("changes", SETS)
def test_dummies_covered_and_signal_units_not(changes):
    layout = pnparray.PnpArrayLayout(params(**changes))
    assert len(layout.dummy_covers) == params(**changes).dummy_count
    for unit in layout.signal:
        assert not any(overlaps(layout.bounds(unit).grown(-pnparray.COLLECTOR[0]), cover)
                       for cover in layout.dummy_covers), unit.name


def test_every_port_labelled_and_made():
    assert labels(script()) == [("e1", "m2", 1), ("e8", "m2", 2), ("b", "m1", 3), ("c", "m1", 4)]


def test_port_labels_sit_on_their_own_metal():
    layout = pnparray.PnpArrayLayout(params())
    shapes = {
        "e1": layout.single_track,
        "e8": layout.emitter_straps,
        "b": layout.base_straps,
        "c": layout.ring_sides,
    }
    for net, box, _ in layout.port_boxes():
        assert any(inside(box, rect) for rect in shapes[net]), net


@pytest.mark.parametrize("changes", SETS)
def test_coordinates_on_grid(changes):
    assert_on_grid(script(**changes))


def test_gds_path_kept_relative():
    assert_writes_gds(script())
