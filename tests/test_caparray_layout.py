"""Magic script of the capacitor array, written without running Magic."""

import re
from pathlib import Path

import pytest

from helpers import GDS, Variants, assert_on_grid, assert_writes_gds, boxes, inside, labels
from kiebit.layout import caparray
from kiebit.params import load_caparray
from kiebit.params.caparray import validate_caparray

ROOT = Path(__file__).resolve().parent.parent
params = Variants("cap_array", validate_caparray).valid


def script(**changes):
    return caparray.tcl(params(**changes), GDS)


def test_same_set_gives_same_script():
    path = ROOT / "primitives" / "cap_array.toml"
    assert caparray.tcl(load_caparray(path), GDS) == caparray.tcl(load_caparray(path), GDS)


@pytest.mark.parametrize("changes", [
    {"w": 12.0},
    {"l": 8.0},
    {"dummies": 2},
    {"pattern": "BBBB/BBBB/BAAB/BAAB/BBBB/BBBB", "groups": {"A": 4, "B": 20}},
    {"pattern": "ABBA/BAAB/BAAB/ABBA", "groups": {"A": 8, "B": 8}},
])
def test_changed_set_gives_other_script(changes):
    assert script(**changes) != script()


OTHER_SETS = [
    {},
    {"dummies": 2},
    {"w": 2.0, "l": 2.0},
    {"w": 30.0, "l": 7.5},
    {"pattern": "B/A/B", "groups": {"A": 1, "B": 2}},
    {"pattern": "BAB", "groups": {"A": 1, "B": 2}},
    {"pattern": "ABBA/BAAB/BAAB/ABBA", "groups": {"A": 8, "B": 8}},
    {"pattern": "AA/AA", "groups": {"A": 4}},
    {"pattern": "A", "groups": {"A": 1}, "dummies": 2},
]


@pytest.mark.parametrize("changes", OTHER_SETS)
def test_every_unit_drawn_once(changes):
    cell = params(**changes)
    text = caparray.tcl(cell, GDS)
    drawn = re.findall(r"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 (\S+) ", text)
    assert sorted(drawn) == sorted(f"{group}_{column}_{row}" for group, column, row in cell.units)
    assert len(drawn) == cell.columns * cell.row_count


@pytest.mark.parametrize("changes", OTHER_SETS)
def test_one_stub_a_unit_and_one_net_a_track(changes):
    layout = caparray.CapArrayLayout(params(**changes))
    stubbed = [unit.name for unit, _ in layout.stubs]
    assert sorted(stubbed) == sorted(unit.name for unit in layout.units if unit.group != "D")
    spans = [(track.rect.y0, track.rect.y1) for track in layout.tracks]
    assert len(spans) == len(set(spans))
    for unit, stub in layout.stubs:
        track = next(track for track in layout.tracks if track.rect.y0 <= stub.y0 < track.rect.y1
                     or track.rect.y0 < stub.y1 <= track.rect.y1)
        assert track.net == ("ta" if unit.group == "A" else "tb")


def test_every_port_labelled_and_made():
    assert labels(script()) == [("ta", "m4", 1), ("tb", "m4", 2), ("bot", "m3", 3), ("sub", "m3", 4)]


def test_lone_capacitor_has_no_b_track_lane_or_label():
    cell = params(pattern="AA/AA", groups={"A": 4})
    layout = caparray.CapArrayLayout(cell)
    assert list(layout.lanes) == ["ta"]
    assert {track.net for track in layout.tracks} == {"ta"}
    text = caparray.tcl(cell, GDS)
    assert labels(text) == [("ta", "m4", 1), ("bot", "m3", 2), ("sub", "m3", 3)]
    assert len(boxes(text, "m4")) == 4 + len(layout.tracks) + 1 + cell.dummy_count


def test_lone_capacitor_outline_takes_in_every_unit():
    layout = caparray.CapArrayLayout(params(pattern="AA/AA", groups={"A": 4}))
    assert all(inside(layout.bounds(unit), layout.outer) for unit in layout.units)


def test_port_labels_sit_on_their_own_metal():
    layout = caparray.CapArrayLayout(params())
    shapes = {
        "ta": [layout.lanes["ta"]],
        "tb": [layout.lanes["tb"]],
        "bot": [layout.spine],
        "sub": layout.straps,
    }
    for net, box, _ in layout.port_boxes():
        assert any(inside(box, rect) for rect in shapes[net]), net


def test_met4_of_stubs_tracks_lanes_and_dummy_ties():
    cell = params()
    text = caparray.tcl(cell, GDS)
    assert len(boxes(text, "m4")) == 16 + len(caparray.CapArrayLayout(cell).tracks) + 2 + cell.dummy_count


def test_spine_clears_the_capm_of_the_next_unit():
    layout = caparray.CapArrayLayout(params())
    right_unit = (layout.spine_gap + 1) * layout.pitch_x
    assert right_unit + caparray.PLATE_SURROUND - layout.spine.x1 == caparray.CAPM_TO_MET3


@pytest.mark.parametrize("changes", OTHER_SETS)
def test_coordinates_on_grid(changes):
    assert_on_grid(script(**changes))


def test_gds_path_kept_relative():
    assert_writes_gds(script())
