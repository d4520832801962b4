"""Magic script of the resistor array, written without running Magic."""

import re
from pathlib import Path

import pytest

from helpers import GDS, Variants, assert_on_grid, assert_writes_gds, labels, painted
from kiebit.layout import resarray
from kiebit.params import load
from kiebit.params.resarray import validate_resarray

ROOT = Path(__file__).resolve().parent.parent
TWO_ROWS = {"groups": {"A": 4, "B": 4}, "pattern": "ABBA/BAAB"}
params = Variants("res_array", validate_resarray).valid


def script(**changes):
    return resarray.tcl(params(**changes), GDS)


def drawn_bodies(text):
    return re.findall(r"magic::gencell sky130::sky130_fd_pr__res_high_po_\w+ (\S+) ", text)


def test_same_set_gives_same_script():
    path = ROOT / "primitives" / "res_array.toml"
    assert resarray.tcl(load(path), GDS) == resarray.tcl(load(path), GDS)


@pytest.mark.parametrize("changes", [
    {"w": 0.69},
    {"l": 10.0},
    {"connection": "parallel"},
    {"pattern": "BABBBBAB"},
    {"groups": {"A": 2, "B": 2}, "pattern": "BAAB"},
    TWO_ROWS,
    {"dummies": 2},
])
def test_changed_set_gives_other_script(changes):
    assert script(**changes) != script()


@pytest.mark.parametrize("changes, count", [
    ({}, 10),
    ({"dummies": 2}, 12),
    (TWO_ROWS, 12),
    ({"connection": "parallel", "w": 0.35}, 10),
    ({"groups": {"A": 1}, "pattern": "A", "w": 2.85, "l": 5.0}, 3),
])
def test_every_body_drawn_once(changes, count):
    chosen = params(**changes)
    drawn = drawn_bodies(resarray.tcl(chosen, GDS))
    assert sorted(drawn) == sorted(f"{group}_{column}_{row}" for group, column, row in chosen.units)
    assert len(drawn) == count


def test_bodies_drawn_by_the_generator_without_its_guard():
    text = script()
    assert len(re.findall(r"sky130_fd_pr__res_high_po_1p41 \S+ w 1.41 l 14.1 m 1 nx 1 guard 0\n", text)) == 10


def test_every_port_labelled_and_made():
    assert labels(script()) == [("pa", "m2", 1), ("na", "m2", 2), ("pb", "m2", 3), ("nb", "m2", 4),
                                ("sub", "m1", 5)]
    assert labels(script(groups={"A": 4}, pattern="AAAA")) == [("pa", "m2", 1), ("na", "m2", 2), ("sub", "m1", 3)]


def test_ports_on_tracks_of_their_own_nets():
    layout = resarray.ResArrayLayout(params())
    tracks = layout.port_tracks()
    assert sorted(tracks) == ["na", "nb", "pa", "pb"]
    assert all(track.net == net for net, track in tracks.items())


# each end's via lands within the last 2 um of the body, on a track of the end's net
@pytest.mark.parametrize("changes", [{}, TWO_ROWS, {"connection": "parallel"}, {**TWO_ROWS, "connection": "parallel"}])
def test_every_signal_end_has_one_via_on_its_own_net(changes):
    layout = resarray.ResArrayLayout(params(**changes))
    reach = resarray.PAD_REACH
    for body in layout.bodies:
        x = body.x + layout.width // 2
        top = body.y + layout.height
        ends = ((body.top, top - reach, top), (body.bottom, body.y, body.y + reach))
        for net, low, high in ends:
            landing = [track.net for track in layout.tracks
                       if x in track.vias and low <= track.y0 and track.y1 <= high]
            assert landing == ([] if body.group == "D" else [net])


def test_tracks_of_one_channel_stay_apart():
    for changes in ({}, TWO_ROWS, {"connection": "parallel"}):
        layout = resarray.ResArrayLayout(params(**changes))
        for first in layout.tracks:
            for second in layout.tracks:
                if first is second or first.y0 != second.y0:
                    continue
                assert first.x1 < second.x0 or second.x1 < first.x0


def test_one_row_in_series_needs_no_lanes():
    assert resarray.ResArrayLayout(params()).lanes == []
    assert painted(script(), "via1") == 2 * 8


def test_rows_joined_by_lanes():
    layout = resarray.ResArrayLayout(params(**TWO_ROWS, connection="parallel"))
    assert sorted(net for net, _, _ in layout.lanes) == ["na", "nb", "pa", "pb"]
    assert all(lane.x1 < 0 for _, lane, _ in layout.lanes)


def test_dummies_tied_to_the_ring_on_li():
    layout = resarray.ResArrayLayout(params(dummies=2))
    ring = layout.ring_sides
    assert len(layout.dummy_ties) == 4
    for tie in layout.dummy_ties:
        assert tie.x0 < ring[2].x1 or tie.x1 > ring[3].x0
    assert painted(script(dummies=2), "li") == 4 + 4


def test_pplus_ring():
    text = script()
    assert painted(text, "psd") == 4 and painted(text, "psc") == 4
    assert painted(text, "nwell") == 0


@pytest.mark.parametrize("changes", [{}, {"w": 0.69, "l": 0.51}, {"w": 5.73, **TWO_ROWS}, {"w": 0.35, "l": 1.23}])
def test_coordinates_on_grid(changes):
    assert_on_grid(script(**changes))


def test_gds_path_kept_relative():
    assert_writes_gds(script())
