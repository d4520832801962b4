"""Magic scripts of the pair and the mirror, written without running Magic."""

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from helpers import GDS, assert_on_grid, assert_writes_gds, labels, painted
from kiebit.layout import mirror, pair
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
        ("da", "m2", 1), ("db", "m2", 2), ("ga", "m2", 3), ("gb", "m2", 4), ("s", "m2", 5), ("b", "m1", 6)]


def test_every_mirror_port_labelled_and_made():
    assert labels(mirror_script()) == [
        ("ref", "m2", 1), ("da", "m2", 2), ("db", "m2", 3), ("dc", "m2", 4), ("s", "m2", 5), ("b", "m1", 6)]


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
    assert labels(mirror_script(**LONE)) == [("ref", "m2", 1), ("da", "m2", 2), ("s", "m2", 3), ("b", "m1", 4)]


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
def test_one_row_has_no_lanes():
    layout = pair.PairLayout(validate_pair({**PAIR, "pattern": "ABBA"}))
    assert layout.lanes == []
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
