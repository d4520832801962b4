"""Magic script of the resistor array, written without running Magic."""

import re
from pathlib import Path

import pytest

from helpers import GDS, Variants, assert_on_grid, assert_writes_gds, boxes, labels, painted
from kiebit.layout import resarray
from kiebit.layout.common import Rect, cuts_across, cuts_needed
from kiebit.params.common import CURRENT_MAX
from kiebit.params import load
from kiebit.params.resarray import validate_resarray

ROOT = Path(__file__).resolve().parent.parent
TWO_ROWS = {"groups": {"A": 4, "B": 4}, "pattern": "ABBA/BAAB"}
TRACKED = {"connection": "parallel", "straps": False}
NETWORK = {"w": 0.69, "l": 33.53, "groups": {"A": 14, "B": 27, "C": 14}, "connection": "parallel",
           "pattern": "BACBBACBABC/BABCBACBBAC/BBACBBBCABB/CABBCABCBAB/CBABCABBCAB", "dummies": 1}
STRAPPED = [{"connection": "parallel"}, {**TWO_ROWS, "connection": "parallel"},
            {"groups": {"A": 2, "B": 2, "C": 2}, "pattern": "ABCCBA", "connection": "parallel"},
            {"groups": {"A": 1}, "pattern": "A", "connection": "parallel", "w": 2.85, "l": 5.0}]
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
    TRACKED,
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
    assert labels(script()) == [("pa", "m3", 1), ("na", "m3", 2), ("pb", "m3", 3), ("nb", "m3", 4),
                                ("sub", "m1", 5)]
    assert labels(script(groups={"A": 4}, pattern="AAAA")) == [("pa", "m3", 1), ("na", "m3", 2), ("sub", "m1", 3)]
    assert labels(script(connection="parallel"))[-1] == ("sub", "m1", 5)


def test_ports_on_tracks_of_their_own_nets():
    layout = resarray.ResArrayLayout(params())
    tracks = layout.port_tracks()
    assert sorted(tracks) == ["na", "nb", "pa", "pb"]
    assert all(track.net == net for net, track in tracks.items())


# each end's via lands within the last 2 um of the body, on a track of the end's net
@pytest.mark.parametrize("changes", [{}, TWO_ROWS, TRACKED, {**TWO_ROWS, **TRACKED}])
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
    for changes in ({}, TWO_ROWS, TRACKED):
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
    layout = resarray.ResArrayLayout(params(**TWO_ROWS, **TRACKED))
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


@pytest.mark.parametrize("changes", [{}, {"w": 0.69, "l": 0.51}, {"w": 5.73, **TWO_ROWS}, {"w": 0.35, "l": 1.23},
                                     NETWORK, {**NETWORK, "w": 0.35, "currents": {"pb": 7.3}}])
def test_coordinates_on_grid(changes):
    assert_on_grid(script(**changes))


def test_gds_path_kept_relative():
    assert_writes_gds(script())


# pins
def shifted(layout):
    return -layout.outer.x0, -layout.outer.y0


def label_boxes(text):
    found = re.findall(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n    label (\S+) c (\S+)\n", text)
    return [(net, layer, Rect(*(round(float(value) * 1000) for value in box))) for *box, net, layer in found]


@pytest.mark.parametrize("changes", [{}, TWO_ROWS, TRACKED, NETWORK, *STRAPPED])
def test_labels_inside_their_pins(changes):
    chosen = params(**changes)
    pins = resarray.pins(chosen)
    assert [pin.net for pin in pins] == chosen.ports
    found = label_boxes(resarray.tcl(chosen, GDS))
    assert [(net, layer) for net, layer, _ in found] == [(pin.net, pin.layer) for pin in pins]
    for (_, _, box), pin in zip(found, pins):
        rect = pin.rect
        assert rect.x0 <= box.x0 and box.x1 <= rect.x1 and rect.y0 <= box.y0 and box.y1 <= rect.y1


# a via2 pad of 1.2 mA holds three cuts, one of 0.4 mA one
@pytest.mark.parametrize("current, least", [(0.4, 1), (1.2, 3), (CURRENT_MAX, 42)])
def test_tracked_pins_hold_their_cuts(current, least):
    chosen = params(currents={"pa": current, "nb": current})
    pins = {pin.net: pin for pin in resarray.pins(chosen)}
    for net in ("pa", "nb"):
        (via, count), = pins[net].cuts
        assert via == "via2" and count >= cuts_needed(current, "via2") == least
        assert pins[net].current == current and pins[net].layer == "m3"
    assert pins["pb"].current == 0.0 and pins["sub"].cuts == ()


def test_tracked_pin_drawn_where_it_is_returned():
    chosen = params(currents={"pa": 1.2})
    text = resarray.tcl(chosen, GDS)
    pin = resarray.pins(chosen)[0]
    assert (pin.rect.x0, pin.rect.y0, pin.rect.x1, pin.rect.y1) in boxes(text, "m3")
    contacts = [Rect(*box) for box in boxes(text, "via2")]
    assert len(contacts) == 4
    assert any(pin.rect.x0 < box.x0 and box.x1 < pin.rect.x1 and cuts_across("via2", box.x1 - box.x0) >= 3
               for box in contacts)


def test_pad_tracks_of_one_channel_stay_apart():
    layout = resarray.ResArrayLayout(params(currents={"pa": 3.0, "pb": 3.0}))
    for first in layout.tracks:
        for second in layout.tracks:
            if first is not second and first.y0 == second.y0:
                assert first.x1 + 300 <= second.x0 or second.x1 + 300 <= first.x0


# straps
def strapped(**changes):
    return resarray.StrappedLayout(params(**changes))


def test_parallel_sets_are_strapped_unless_they_say_otherwise():
    assert isinstance(resarray.layout_of(params(connection="parallel")), resarray.StrappedLayout)
    assert isinstance(resarray.layout_of(params(**TRACKED)), resarray.ResArrayLayout)
    assert isinstance(resarray.layout_of(params()), resarray.ResArrayLayout)


@pytest.mark.parametrize("changes", [NETWORK, *STRAPPED])
def test_every_signal_end_lands_on_its_own_strap(changes):
    layout = strapped(**changes)
    stubs = iter(layout.stubs())
    for body in layout.bodies:
        if body.group == "D":
            continue
        for side, net, end in (("top", body.top, body.y + layout.height), ("bottom", body.bottom, body.y)):
            stub, via = next(stubs)
            strap = layout.straps[body.row, side, net]
            assert strap.y0 < via.y0 and via.y1 < strap.y1
            assert stub.x0 < via.x0 and via.x1 < stub.x1
            # the stub runs over the generator's pad to 0.1 um from the end
            assert (end - stub.y1 if side == "top" else stub.y0 - end) == resarray.PAD_INSET


def test_straps_of_one_end_keep_their_space():
    layout = strapped(**NETWORK)
    for first in layout.straps.values():
        for second in layout.straps.values():
            if first is not second and first.row == second.row and first.side == second.side:
                assert first.y1 + resarray.STRAP_SPACE <= second.y0 or second.y1 + resarray.STRAP_SPACE <= first.y0


def test_junction_nets_have_neighbouring_spines():
    layout = strapped(**NETWORK)
    assert layout.side == {"pb": ("left", 0), "na": ("left", 1), "pa": ("left", 2),
                           "nb": ("right", 0), "pc": ("right", 1), "nc": ("right", 2)}
    spines = layout.spines
    assert spines["pb"].x0 - spines["na"].x1 == resarray.SPINE_SPACE
    assert spines["pc"].x0 - spines["nb"].x1 == resarray.SPINE_SPACE
    assert max(spine.x1 for net, spine in spines.items() if net in ("pa", "na", "pb")) < 0
    assert min(spine.x0 for net, spine in spines.items() if net in ("nb", "pc", "nc")) > layout.right_edge


# met2 reaches the strap's own spine, met3 keeps clear of every other spine
def test_straps_reach_their_spine_and_pass_the_others_on_met2():
    layout = strapped(**NETWORK)
    for strap in layout.straps.values():
        metal2, metal3, cuts = layout.strap_shapes(strap)
        own = layout.spines[strap.net]
        assert metal2.x0 <= own.x0 and own.x1 <= metal2.x1 or metal2.x0 <= own.x0 < own.x1 <= metal2.x1
        assert any(own.x0 < cut.x0 and cut.x1 < own.x1 for cut in cuts)
        for net, spine in layout.spines.items():
            if net != strap.net:
                assert metal3.x1 + resarray.SPINE_SPACE <= spine.x0 or spine.x1 + resarray.SPINE_SPACE <= metal3.x0


def test_strapped_pins_on_their_spines_at_one_height():
    chosen = params(**NETWORK)
    layout = resarray.StrappedLayout(chosen)
    dx, dy = shifted(layout)
    pins = resarray.pins(chosen)
    assert [pin.layer for pin in pins] == ["m3"] * 6 + ["m1"]
    assert len({pin.rect.y0 for pin in pins[:6]}) == 1
    for pin in pins[:6]:
        spine = layout.spines[pin.net].moved(dx, dy)
        assert spine.x0 == pin.rect.x0 and pin.rect.x1 == spine.x1
        assert spine.y0 <= pin.rect.y0 and pin.rect.y1 <= spine.y1
        assert pin.cuts == ()


def test_straps_and_spines_widen_for_their_current():
    narrow = strapped(**NETWORK)
    wide = strapped(**NETWORK, currents={"pb": CURRENT_MAX})
    assert narrow.strap == resarray.STRAP and narrow.spine_width == resarray.SPINE
    assert wide.strap >= CURRENT_MAX / 2.8 * 1000 and wide.spine_width >= CURRENT_MAX / 6.8 * 1000
    # where a strap meets its spine the via2 cuts carry the whole current of the group
    held = cuts_across("via2", wide.strap - 100) * cuts_across("via2", wide.spine_width - 100)
    assert held >= cuts_needed(CURRENT_MAX, "via2")


def test_strapped_script_draws_every_stub_and_strap():
    chosen = params(**NETWORK)
    layout = resarray.StrappedLayout(chosen)
    text = resarray.tcl(chosen, GDS)
    signal = sum(1 for body in layout.bodies if body.group != "D")
    assert painted(text, "via1") == 2 * signal
    assert painted(text, "m2") == len(layout.straps)
    assert painted(text, "m3") == len(layout.straps) + len(layout.spines)
    assert "strapped" in text.splitlines()[0]
