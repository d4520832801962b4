"""Magic scripts of the pair and the mirror, written without running Magic."""

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from helpers import GDS, assert_on_grid, assert_writes_gds, labels, painted
from kiebit.layout import common, mirror, pair
from kiebit.layout.common import WELL_SURROUND
from kiebit.params import ParamError, load_mirror, load_pair
from kiebit.params.mirror import validate_mirror
from kiebit.params.pair import validate_pair

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "primitives"

PAIR = tomllib.loads((PRIMITIVES / "pair_cc_nfet.toml").read_text())
MIRROR = tomllib.loads((PRIMITIVES / "mirror_nfet.toml").read_text())
PFET = {"device": "pfet_01v8", "guard": "nwell"}
LONE = {"reference": 0, "outputs": {"A": 4}, "pattern": "AA/AA", **PFET}


def pair_script(**changes):
    return pair.tcl(validate_pair({**PAIR, **changes}), GDS)


def mirror_script(**changes):
    return mirror.tcl(validate_mirror({**MIRROR, **changes}), GDS)


def drawn_units(text):
    return re.findall(r"magic::gencell sky130::sky130_fd_pr__\w+ (\S+) ", text)


# same set, same script; changed set, other script
@pytest.mark.parametrize("generator, load, cell", [
    (pair.tcl, load_pair, "pair_cc_nfet"),
    (pair.tcl, load_pair, "pair_id_nfet"),
    (mirror.tcl, load_mirror, "mirror_nfet"),
    (mirror.tcl, load_mirror, "mirror_pfet"),
])
def test_same_set_gives_same_script(generator, load, cell):
    path = PRIMITIVES / f"{cell}.toml"
    assert generator(load(path), GDS) == generator(load(path), GDS)


PAIR_CHANGES = [
    {"w": 2.0},
    {"l": 0.5},
    {"fingers": 4},
    {"multiplicity": 8},
    {"pattern": "BAAB/ABBA"},
    {"pattern": "ABBA"},
    {"dummies": 2},
    {"device": "nfet_01v8_lvt"},
    PFET,
]
MIRROR_CHANGES = [
    {"w": 4.0},
    {"l": 1.0},
    {"fingers": 4},
    {"pattern": "CBCRACBC/CBCARCBC"},
    {"outputs": {"A": 2, "B": 4}, "pattern": "BARB/BRAB"},
    {"dummies": 2},
    {"device": "nfet_01v8_lvt"},
    PFET,
]


@pytest.mark.parametrize("script, changes", [(pair_script, changes) for changes in PAIR_CHANGES]
                         + [(mirror_script, changes) for changes in MIRROR_CHANGES])
def test_changed_set_gives_other_script(script, changes):
    assert script(**changes) != script()


# every unit drawn once
@pytest.mark.parametrize("validate, base, changes, count", [
    (validate_pair, PAIR, {}, 12),
    (validate_pair, PAIR, {"pattern": "ABBA"}, 10),
    (validate_pair, PAIR, {**PFET, "pattern": "ABBA"}, 10),
    (validate_mirror, MIRROR, {}, 20),
    (validate_mirror, MIRROR, PFET, 20),
    (validate_mirror, MIRROR, LONE, 8),
])
def test_every_unit_drawn_once(validate, base, changes, count):
    params = validate({**base, **changes})
    generator = pair.tcl if validate is validate_pair else mirror.tcl
    drawn = drawn_units(generator(params, GDS))
    assert sorted(drawn) == sorted(f"{group}_{column}_{row}" for group, column, row in params.units)
    assert len(drawn) == count


# ports
def test_every_pair_port_labelled_and_made():
    assert labels(pair_script()) == [
        ("da", "m3", 1), ("db", "m3", 2), ("ga", "m3", 3), ("gb", "m3", 4), ("s", "m3", 5), ("b", "m1", 6)]


def test_every_mirror_port_labelled_and_made():
    assert labels(mirror_script()) == [
        ("ref", "m3", 1), ("da", "m3", 2), ("db", "m3", 3), ("dc", "m3", 4), ("s", "m3", 5), ("b", "m1", 6)]


def test_mirror_ports_on_tracks_of_their_own_nets():
    layout = mirror.MirrorLayout(validate_mirror(MIRROR))
    tracks = layout.port_tracks()
    assert sorted(tracks) == ["da", "db", "dc", "ref", "s"]
    assert all(track.net == net for net, track in tracks.items())
    # ref on the reference's drains, not on a gate track
    assert tracks["ref"] is layout.drain_tracks[0]["ref"]


def test_mirror_gates_joined_on_one_side():
    layout = mirror.MirrorLayout(validate_mirror(MIRROR))
    ref_lanes = [lane for net, lane, _ in layout.lanes if net == "ref"]
    assert len(ref_lanes) == 1
    assert ref_lanes[0].x1 < 0
    assert {track.net for row in layout.gate_tracks.values() for track in row.values()} == {"ref"}


# a lone device: no reference units, ref only on the gate tracks
def test_lone_mirror_ports_labelled_and_made():
    assert labels(mirror_script(**LONE)) == [("ref", "m3", 1), ("da", "m3", 2), ("s", "m3", 3), ("b", "m1", 4)]


def test_lone_mirror_ref_on_gate_tracks_and_a_lane():
    layout = mirror.MirrorLayout(validate_mirror({**MIRROR, **LONE}))
    assert all("ref" not in tracks for tracks in layout.drain_tracks.values())
    assert layout.port_tracks()["ref"] is layout.gate_tracks[0]["ref"]
    ref = layout.net_tracks("ref")
    assert ref == [layout.gate_tracks[row]["ref"] for row in range(2)]
    (lane,) = [(rect, tracks) for net, rect, tracks in layout.lanes if net == "ref"]
    assert lane[1] == ref and lane[0].x1 < 0


def test_lone_mirror_in_one_row_needs_no_ref_lane():
    layout = mirror.MirrorLayout(validate_mirror({**MIRROR, **LONE, "pattern": "AAAA"}))
    assert [net for net, _, _ in layout.lanes] == []
    assert layout.port_tracks()["ref"].net == "ref"


def test_mirror_drains_on_their_group_tracks():
    params = validate_mirror(MIRROR)
    layout = mirror.MirrorLayout(params)
    for row, tracks in layout.drain_tracks.items():
        groups = {group for group, _, y in params.units if y == row and group != "D"}
        assert sorted(tracks) == sorted(params.net(group) for group in groups)


def test_gds_path_kept_relative():
    for text in (pair_script(), mirror_script()):
        assert_writes_gds(text)


# tap rings
@pytest.mark.parametrize("script", [pair_script, mirror_script])
def test_pplus_ring_for_nfet(script):
    text = script()
    assert painted(text, "psd") == 4 and painted(text, "psc") == 4
    assert painted(text, "nsd") == 0 and painted(text, "nwell") == 0


@pytest.mark.parametrize("script, changes", [
    (pair_script, PFET),
    (pair_script, {**PFET, "pattern": "ABBA"}),
    (pair_script, {"device": "pfet_01v8_lvt", "guard": "nwell", "l": 0.35}),
    (mirror_script, PFET),
])
def test_nwell_ring_for_pfet(script, changes):
    text = script(**changes)
    assert painted(text, "nsd") == 4 and painted(text, "nsc") == 4
    assert painted(text, "nwell") == 1
    assert painted(text, "psd") == 0 and painted(text, "psc") == 0

    # the well reaches past the ring on every side
    ring = re.findall(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n    paint nsd", text)
    well = re.search(r"box values (\S+)um (\S+)um (\S+)um (\S+)um\n    paint nwell", text).groups()
    x0, y0, x1, y1 = (float(value) for value in well)
    assert x0 < min(float(side[0]) for side in ring) and y0 < min(float(side[1]) for side in ring)
    assert x1 > max(float(side[2]) for side in ring) and y1 > max(float(side[3]) for side in ring)


def test_pfet_unit_placed_by_its_well():
    nfet = re.search(r"unit_at A_1_0 (\S+) (\S+) (\S+) (\S+)", pair_script()).groups()
    pfet = re.search(r"unit_at A_1_0 (\S+) (\S+) (\S+) (\S+)", pair_script(**PFET)).groups()
    nfet_width = float(nfet[2]) - float(nfet[0])
    pfet_width = float(pfet[2]) - float(pfet[0])
    assert round((pfet_width - nfet_width) * 1000) == 2 * WELL_SURROUND


# one row
def test_one_row_has_lanes_only_up_to_its_edge_pins():
    layout = pair.PairLayout(validate_pair({**PAIR, "pattern": "ABBA"}))
    assert sorted(net for net, _, _ in layout.lanes) == ["da", "db", "ga", "gb"]
    assert [track.net for track in layout.tracks] == ["gb", "ga", "db", "da", "s"]


def test_one_row_source_wider_than_two_rows():
    one = pair.PairLayout(validate_pair({**PAIR, "pattern": "ABBA"}))
    two = pair.PairLayout(validate_pair(PAIR))
    width = {name: layout.source_tracks[0].y1 - layout.source_tracks[0].y0
             for name, layout in (("one", one), ("two", two))}
    assert width["one"] > width["two"]


# grid and refusals
@pytest.mark.parametrize("changes", [{"l": 0.755}, {"l": 0.755, "fingers": 1}, {"w": 1.005, "fingers": 3},
                                     {**PFET, "l": 0.755, "pattern": "ABBA"}])
def test_coordinates_on_grid(changes):
    assert_on_grid(pair_script(**changes))


def test_mirror_coordinates_on_grid():
    assert_on_grid(mirror_script(l=0.755, w=1.005, **PFET))
    assert_on_grid(mirror_script(l=0.755, w=1.005, **LONE))


def test_device_without_outline_refused():
    params = replace(validate_pair(PAIR), device="nfet_g5v0d10v5")
    with pytest.raises(ParamError) as error:
        pair.tcl(params, GDS)
    assert error.value.field == "device"


def test_ring_without_drawing_refused():
    params = replace(validate_mirror(MIRROR), guard="deepnwell")
    with pytest.raises(ParamError) as error:
        mirror.tcl(params, GDS)
    assert error.value.field == "guard"


def test_short_multi_finger_gate_refused():
    with pytest.raises(ParamError) as error:
        pair_script(l=0.255)
    assert error.value.field == "l"


def test_short_single_finger_gate_drawn():
    assert "nf 1" in pair_script(l=0.255, fingers=1)


# latch-up: tap strips where the ring alone is too far
BIAS_PFET = tomllib.loads((ROOT / "blocks" / "lna" / "top" / "bias_pfet.toml").read_text())


def worst_reach(layout):
    """Farthest any diffusion lies from its nearest tap contact, in nm."""
    across, sides = layout.tap_contacts()
    return max(min(common._farthest(across, rect.y0, rect.y1), common._farthest(sides, rect.x0, rect.x1))
               for rect in (layout.diffusion(unit) for unit in layout.units))


def test_array_over_30_um_each_way_gets_strips_between_row_pairs():
    layout = mirror.MirrorLayout(validate_mirror(BIAS_PFET))
    assert layout.outer.x1 - layout.outer.x0 > 30000 and layout.outer.y1 - layout.outer.y0 > 30000
    assert len(layout.strip_rows) == layout.rows // 2 - 1
    assert layout.uncovered() == []
    assert worst_reach(layout) <= common.LATCHUP_REACH


def test_strips_are_tap_in_halves_joined_to_the_ring():
    layout = mirror.MirrorLayout(validate_mirror(BIAS_PFET))
    assert len(layout.tap_strips) == 2 * len(layout.strip_rows)
    for left, right in zip(layout.tap_strips[::2], layout.tap_strips[1::2]):
        assert left.x0 == layout.inner.x0 and right.x1 == layout.inner.x1
        assert right.x0 - left.x1 == common.STRIP_GAP
    text = mirror.tcl(validate_mirror(BIAS_PFET), GDS)
    assert "# tap strips" in text and "paint nsc" in text


def test_small_array_gets_no_strips():
    layout = pair.PairLayout(validate_pair(PAIR))
    assert layout.strip_rows == [] and layout.tap_strips == []
    assert "# tap strips" not in pair_script()


def test_reach_just_past_the_limit_adds_strips(monkeypatch):
    plain = mirror.MirrorLayout(validate_mirror(BIAS_PFET))
    plain._build(strips=False)
    reach = worst_reach(plain)
    monkeypatch.setattr(common, "LATCHUP_REACH", reach)
    assert mirror.MirrorLayout(validate_mirror(BIAS_PFET)).strip_rows == []
    monkeypatch.setattr(common, "LATCHUP_REACH", reach - 5)
    assert mirror.MirrorLayout(validate_mirror(BIAS_PFET)).strip_rows != []


def test_ring_just_within_reach_needs_no_strips(monkeypatch):
    layout = pair.PairLayout(validate_pair(PAIR))
    reach = worst_reach(layout)
    monkeypatch.setattr(common, "LATCHUP_REACH", reach)
    assert pair.PairLayout(validate_pair(PAIR)).strip_rows == []


def test_two_rows_past_reach_refused_naming_w(monkeypatch):
    reach = worst_reach(pair.PairLayout(validate_pair(PAIR)))
    monkeypatch.setattr(common, "LATCHUP_REACH", reach - 5)
    with pytest.raises(ParamError, match=r"pair_cc_nfet: w: .* from the nearest tap, past the"):
        pair.PairLayout(validate_pair(PAIR))


@pytest.mark.parametrize("contacts, low, high, distance", [
    ([(0, 100), (30000, 30100)], 5000, 25000, 14950),
    ([(30000, 30100), (0, 100)], 5000, 25000, 14950),
    ([(0, 100), (30000, 30100)], 5000, 9000, 8900),
    ([(0, 100), (30000, 30100)], 21000, 29000, 9000),
])
def test_farthest_point_of_a_diffusion(contacts, low, high, distance):
    assert common._farthest(contacts, low, high) == distance


def test_diffusion_outside_the_contacts_fails():
    with pytest.raises(ValueError, match="does not lie between two tap contacts"):
        common._farthest([(0, 100)], 500, 900)


def test_odd_row_count_keeps_the_middle_row_at_the_centroid():
    tail = tomllib.loads((ROOT / "blocks" / "lna" / "top" / "stage1_tail.toml").read_text())
    layout = mirror.MirrorLayout(validate_mirror(tail))
    assert layout.rows == 3
    assert layout.gate_centre(2) - layout.gate_centre(1) == layout.gate_centre(1) - layout.gate_centre(0)


# pins: pads sized for their current
CURRENTS = {"s": 1.95, "da": 1.0, "db": 1.0}


def pin_map(params):
    return {pin.net: pin for pin in pair.pins(params)}


def test_matched_pins_at_mirror_positions_on_the_top_edge():
    for changes in ({}, {"pattern": "ABBA"}, {"currents": CURRENTS}):
        params = validate_pair({**PAIR, **changes})
        layout = pair.PairLayout(params)
        width = layout.outer.x1 - layout.outer.x0
        pins = pin_map(params)
        tracks = max(track.y1 for track in layout.tracks) - layout.outer.y0
        for a, b in (("da", "db"), ("ga", "gb")):
            left, right = pins[a].rect, pins[b].rect
            assert left.x0 + right.x1 == width and left.x1 + right.x0 == width
            assert (left.y0, left.y1) == (right.y0, right.y1)
            assert left.y0 > tracks
            assert pins[a].cuts == pins[b].cuts


def test_source_pin_on_the_axis():
    params = validate_pair(PAIR)
    layout = pair.PairLayout(params)
    s = pin_map(params)["s"].rect
    assert s.x0 + s.x1 == layout.outer.x1 - layout.outer.x0


@pytest.mark.parametrize("current, via1, via2", [(0.0, 1, 1), (0.29, 1, 1), (0.291, 2, 1), (0.48, 2, 1),
                                                 (0.481, 2, 2), (1.0, 4, 3)])
def test_edge_pad_cuts_follow_the_current(current, via1, via2):
    pins = pin_map(validate_pair({**PAIR, "currents": {"da": current}}))
    cuts = dict(pins["da"].cuts)
    assert cuts["via1"] >= via1 and cuts["via2"] >= via2
    assert cuts["via1"] >= common.cuts_needed(current, "via1") and cuts["via2"] >= common.cuts_needed(current, "via2")


@pytest.mark.parametrize("current, cuts", [(0.0, 1), (0.48, 1), (0.481, 2), (1.1, 3)])
def test_track_pad_cuts_follow_the_current(current, cuts):
    pins = {pin.net: pin for pin in mirror.pins(validate_mirror({**MIRROR, "currents": {"da": current}}))}
    assert dict(pins["da"].cuts)["via2"] >= cuts


def test_track_and_lane_widen_for_the_current():
    plain = pair.PairLayout(validate_pair(PAIR))
    loaded = pair.PairLayout(validate_pair({**PAIR, "currents": CURRENTS}))
    width = {net: track.y1 - track.y0 for track in loaded.tracks for net in [track.net]}
    assert width["s"] >= 1950 / 2.8 and width["da"] >= 1000 / 2.8
    lanes = {net: lane.x1 - lane.x0 for net, lane, _ in loaded.lanes}
    assert lanes["da"] > {net: lane.x1 - lane.x0 for net, lane, _ in plain.lanes}["da"]


def test_strip_past_its_cut_refused():
    strips = len([x for x, _, track in pair.PairLayout(validate_pair(PAIR)).strips if track.net == "da"])
    current = round(strips * common.CUT_MA["via1"] + 0.01, 3)
    with pytest.raises(ParamError, match="a diffusion strip, past the 0.29 mA of its via1 cut"):
        pair.PairLayout(validate_pair({**PAIR, "currents": {"da": current}}))


@pytest.mark.parametrize("current, needed", [(0.0, 1), (0.48, 1), (0.4800001, 2), (0.96, 2), (0.961, 3)])
def test_cuts_needed_at_each_limit(current, needed):
    assert common.cuts_needed(current, "via2") == needed
