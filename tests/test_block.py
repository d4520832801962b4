"""Block generator: placement, vias, ports, and the floorplans it refuses."""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from helpers import ROOT
from kiebit.layout import block
from kiebit.layout.block import Block, FloorplanError, contact_in, drawn_cuts
from kiebit.layout.common import Rect, cuts_needed

CASES = Path(__file__).parent / "cases" / "block"
BASE = CASES / "pair_rz.floorplan.toml"
OPAMP = ROOT / "blocks" / "lna" / "lna_opamp.floorplan.toml"
GDS = ROOT / "build" / "gds"


def toml(data):
    """TOML text of a floorplan held as nested dicts and lists."""
    lines = []
    for key, value in data.items():
        if not isinstance(value, list) or not value or not isinstance(value[0], dict):
            lines.append(f"{key} = {literal(value)}")
    for key, value in data.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines.append(f"\n[[{key}]]")
                lines.extend(f"{name} = {literal(item)}" for name, item in entry.items())
    return "\n".join(lines) + "\n"


def literal(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    return repr(value)


@pytest.fixture
def variant(tmp_path):
    """The base floorplan, changed by a function of its dict, written beside a copy of its sets path."""
    def make(change):
        data = tomllib.loads(BASE.read_text())
        data["sets"] = str(ROOT / "blocks" / "lna" / "opamp")
        change(data)
        path = tmp_path / "case.floorplan.toml"
        path.write_text(toml(data))
        return path
    return make


def build(path):
    return Block(path, GDS)


# the base case and the op-amp

def test_base_case_builds(variant):
    made = build(variant(lambda data: None))
    assert [net for net, _, _ in made.labels] == ["d"]
    assert made.connections == {"pair.db": "d", "rz.pa": "d"}
    script = made.tcl("out.gds")
    assert script.count("getcell ") == 2
    assert "getcell opamp_rz h child 0 0 parent 30.000um 0.000um" in script
    assert script.rstrip().endswith("quit -noprompt")


def test_opamp_floorplan_builds():
    made = build(OPAMP)
    assert [net for net, _, _ in made.labels] == ["inp", "inm", "out", "ibias", "vdd", "vss"]
    assert {instance.cell for instance in made.instances.values()} == {
        "opamp_bias", "opamp_pair", "opamp_load", "opamp_out", "opamp_rz", "opamp_cc"}


def test_every_cut_count_carries_its_route():
    made = build(OPAMP)
    routes = {route.net: route for route in made.routes}
    for net, via, contact, count in made.vias:
        assert count == drawn_cuts(via, contact)
        assert count >= cuts_needed(routes[net].current, via), (net, via)


def test_built_opamp_places_each_instance_as_the_floorplan_says():
    """Magic's getcell against the generator's own transform, on the built GDS."""
    gds = GDS / "lna_opamp.gds"
    if not gds.is_file():
        pytest.fail("build/gds/lna_opamp.gds is missing; make layouts builds it")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    placed = {}
    for instance in top.each_inst():
        box = instance.dbbox()
        placed.setdefault(instance.cell.name, []).append(
            Rect(*(round(value * 1000) for value in (box.left, box.bottom, box.right, box.top))))
    made = build(OPAMP)
    for instance in made.instances.values():
        assert placed[instance.cell] == [instance.outline], instance.name


@pytest.mark.parametrize("orient, expected", [
    ("N", Rect(10000, 20500, 10400, 21200)), ("FN", Rect(9600, 20500, 10000, 21200)),
    ("FS", Rect(10000, 18800, 10400, 19500)), ("S", Rect(9600, 18800, 10000, 19500))])
def test_orientation_moves_a_rectangle(orient, expected):
    placed = block.Instance("x", "c", "k", (10000, 20000), orient, None, {})
    assert placed.place(Rect(0, 500, 400, 1200)) == expected


# refusals

def test_route_to_a_missing_pin_is_refused(variant):
    path = variant(lambda data: data["route"][0].update({"to": "rz.pb"}))
    with pytest.raises(FloorplanError, match="rz .opamp_rz. has no pin pb"):
        build(path)


def test_route_to_a_missing_instance_is_refused(variant):
    path = variant(lambda data: data["route"][0].update({"from": "pear.db"}))
    with pytest.raises(FloorplanError, match="no instance pear"):
        build(path)


def test_overlapping_instances_are_refused(variant):
    # rz is mirrored about x = 30 um and reaches 12 um to the left; the pair ends at 15.645 um
    path = variant(lambda data: data["instance"][1].update({"at": [27.0, 0.0]}))
    with pytest.raises(FloorplanError, match="instances pair and rz overlap"):
        build(path)


def test_instances_just_apart_are_accepted(variant):
    build(variant(lambda data: data["instance"][1].update({"at": [27.8, 0.0]})))


def test_a_route_with_more_current_than_its_pin_has_cuts_is_refused(variant):
    # pair.db has one via1 cut, which carries 0.29 mA
    path = variant(lambda data: data["route"][0].update({"current": 0.3}))
    with pytest.raises(FloorplanError, match="pair.db: the pin has 1 via1 cuts where 0.3 mA needs 2"):
        build(path)


def test_a_route_within_its_pins_cuts_is_accepted(variant):
    made = build(variant(lambda data: data["route"][0].update({"current": 0.29})))
    assert made.routes[0].current == 0.29


def test_a_route_narrower_than_its_current_needs_is_refused(variant):
    # 6.8 mA for each um of met4: 0.48 mA needs 71 nm, so the least width holds; 2.1 mA needs 0.31 um
    def change(data):
        data["route"][1].update({"current": 2.1, "width": 0.3, "from": [22.0, 12.0], "points": []})
    with pytest.raises(FloorplanError, match="narrower than the 0.310um that 2.1 mA needs"):
        build(variant(change))


def test_a_route_at_the_width_its_current_needs_is_accepted(variant):
    made = build(variant(lambda data: data["route"][1].update(
        {"current": 2.04, "width": 0.3, "from": [22.0, 12.0], "points": []})))
    assert made.routes[1].width == 300


def test_a_pin_on_two_nets_is_refused(variant):
    path = variant(lambda data: data["route"][1].update({"net": "e"}))
    with pytest.raises(FloorplanError, match="rz.pa is already on net d"):
        build(path)


def test_two_nets_that_touch_are_refused(variant):
    def change(data):
        data["ports"] = ["d", "e"]
        data["route"].append({"net": "e", "layer": "m4", "width": 0.8, "from": [18.0, 20.0],
                              "to": [26.0, 20.0], "port": True})
    with pytest.raises(FloorplanError, match="d and e touch on m4|e and d touch on m4"):
        build(variant(change))


def test_a_route_over_another_nets_pad_is_refused(variant):
    # pair.gb's met3 pad lies under this met3 route
    def change(data):
        data["route"][0].update({"layer": "m3", "width": 0.4, "from": "pair.db",
                                 "points": [[13.82, 24.86], [20.0, 24.86]]})
    with pytest.raises(FloorplanError, match="touches pin pair.gb"):
        build(variant(change))


def test_a_route_across_a_capacitor_is_refused_unless_named(tmp_path):
    data = tomllib.loads(OPAMP.read_text())
    data["sets"] = str(ROOT / "blocks" / "lna" / "opamp")
    nz = next(route for route in data["route"] if route["net"] == "nz")
    nz.pop("across")
    path = tmp_path / "opamp.floorplan.toml"
    path.write_text(toml(data))
    with pytest.raises(FloorplanError, match="nz on m4 crosses cc, which fills m4"):
        build(path)


def test_a_port_without_its_label_is_refused(variant):
    path = variant(lambda data: data.update({"ports": ["d", "e"]}))
    with pytest.raises(FloorplanError, match="ports without a label: e"):
        build(path)


def test_a_label_that_is_no_port_is_refused(variant):
    path = variant(lambda data: data.update({"ports": ["e"]}))
    with pytest.raises(FloorplanError, match="labels that are no port: d"):
        build(path)


def test_an_unknown_orientation_is_refused(variant):
    path = variant(lambda data: data["instance"][0].update({"orient": "R90"}))
    with pytest.raises(FloorplanError, match="orientation R90"):
        build(path)


def test_a_missing_floorplan_fails():
    with pytest.raises(FloorplanError, match="no floorplan"):
        build(CASES / "absent.floorplan.toml")


def test_a_garbled_floorplan_fails(tmp_path):
    path = tmp_path / "garbled.floorplan.toml"
    path.write_text("cell = \"x\"\n[[instance]\nname = 1\n")
    with pytest.raises(FloorplanError):
        build(path)


def test_a_primitive_without_its_layout_fails(variant, tmp_path):
    with pytest.raises(FloorplanError, match="has no layout"):
        Block(variant(lambda data: None), tmp_path)


def test_main_writes_the_script_and_fails_on_a_refusal(variant, tmp_path, capsys):
    script = tmp_path / "block.tcl"
    assert block.main([str(variant(lambda data: None)), str(script), "--layouts", str(GDS)]) == 0
    assert "gds write" in script.read_text()
    bad = variant(lambda data: data["route"][0].update({"to": "rz.pb"}))
    assert block.main([str(bad), str(tmp_path / "bad.tcl"), "--layouts", str(GDS)]) == 1
    assert "has no pin pb" in capsys.readouterr().err
    assert not (tmp_path / "bad.tcl").exists()


# contacts

@pytest.mark.parametrize("cuts", [1, 2, 3, 4])
def test_a_contact_holds_the_cuts_it_is_sized_for(cuts):
    contact = contact_in(Rect(0, 0, 700, 2360), "via3", cuts, 30)
    assert contact is not None and drawn_cuts("via3", contact) >= cuts


def test_a_contact_past_what_the_area_holds_is_refused():
    # a 0.7 by 1.6 um window, kept 30 nm inside along its length, holds one via3 cut across and four along
    assert drawn_cuts("via3", contact_in(Rect(0, 0, 700, 1600), "via3", 4, 30)) == 4
    assert contact_in(Rect(0, 0, 700, 1600), "via3", 5, 30) is None
