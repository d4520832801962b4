import random
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from kiebit.checks import centroid, gds
from kiebit.checks.centroid import CheckError, check, groups_of, main, matched_set
from kiebit.params.mirror import validate_mirror
from kiebit.params.resarray import validate_resarray

ROOT = Path(__file__).resolve().parent.parent
MIRROR = {"R": "ref", "A": "da", "B": "db", "C": "dc"}


def offset(result, group="B"):
    found = next(item for item in result.groups if item.name == group)
    return result.offset_nm(found)


# distances

def test_one_step_apart_fails(case):
    result = check(case("step_x"))
    assert not result.passed
    assert offset(result) == (5, 0)


def test_swapped_labels_fail_with_signs_exchanged(case):
    result = check(case("step_x_swapped"))
    assert not result.passed
    assert offset(result) == (-5, 0)


def test_equal_centroids_pass(case):
    result = check(case("centred"))
    assert result.passed
    assert offset(result) == (0, 0)
    assert [group.gates for group in result.groups] == [2, 2]
    assert result.others == 2


def test_just_under_half_step_passes(case):
    result = check(case("under_half"))
    assert result.passed
    assert offset(result) == (Fraction(2499, 1000), 0)


def test_just_over_half_step_fails(case):
    result = check(case("over_half"))
    assert not result.passed
    assert offset(result) == (Fraction(2501, 1000), 0)


def test_exactly_half_step_fails(case):
    result = check(case("half_step"))
    assert not result.passed
    assert offset(result) == (Fraction(5, 2), 0)


def test_step_on_y_alone_fails(case):
    result = check(case("step_y"))
    assert not result.passed
    assert offset(result) == (0, 5)


def test_distance_matches_hand_calculation(case):
    # one of four equal A gates moved by (40, -20) nm moves A by a quarter of that
    result = check(case("four_a_side"))
    assert offset(result) == (Fraction(-40, 4), Fraction(20, 4))
    assert not result.passed


def test_database_unit_is_converted(case):
    result = check(case("step_x_half_dbu"))
    assert offset(result) == (Fraction(5, 2), 0)
    assert not result.passed


# tracing

def test_chain_through_li_met1_met2_is_traced(case):
    result = check(case("chain"))
    assert result.passed
    assert [group.gates for group in result.groups] == [2, 2]


@pytest.mark.parametrize("name, message", [
    ("chain_broken", "group A has no gates"),
    ("b_unconnected", "group B has no gates"),
    ("shorted", "is on both ga and gb"),
    ("no_ports", "no labelled ports"),
    ("loose_label", "label ga on met1 lies on no met1 shape"),
])
def test_case_that_cannot_be_checked_fails(case, name, message):
    with pytest.raises(CheckError, match=message):
        check(case(name))


def test_several_top_cells_need_a_name(case):
    path = case("two_tops")
    with pytest.raises(CheckError, match="several top cells"):
        check(path)
    assert check(path, cell_name="pair").passed
    with pytest.raises(CheckError, match="no cell named nothere"):
        check(path, cell_name="nothere")


# group map

def test_group_map_names_its_own_labels(case):
    path = case("step_x")
    assert offset(check(path, {"A": "gb", "B": "ga"})) == (-5, 0)
    with pytest.raises(CheckError, match="no port is labelled gx"):
        check(path, {"A": "ga", "B": "gx"})


def test_each_group_is_held_to_the_first(case):
    # the end dummies (label b) share the row's centre
    centred = check(case("centred"), {"A": "ga", "B": "gb", "D": "b"})
    assert centred.passed
    moved = check(case("step_x"), {"A": "ga", "B": "gb", "D": "b"})
    assert [group.name for group in moved.failures] == ["B"]
    moved = check(case("step_x"), {"A": "ga", "D": "b", "B": "gb"})
    assert [group.name for group in moved.failures] == ["B"]


def test_group_map_must_be_two_distinct_labels(case):
    path = case("centred")
    with pytest.raises(CheckError, match="two groups or more"):
        check(path, {"A": "ga"})
    with pytest.raises(CheckError, match="same label"):
        check(path, {"A": "ga", "B": "ga"})


# grouping by drain

def test_mirror_groups_by_drain_pass(case):
    result = check(case("mirror"), MIRROR, by="drain")
    assert result.passed
    assert [group.gates for group in result.groups] == [2, 2, 2, 2]
    assert result.others == 2
    assert all(result.offset_nm(group) == (0, 0) for group in result.groups)


def test_mirror_by_gate_finds_no_output_group(case):
    # every gate of the case is on ref
    with pytest.raises(CheckError, match="group A has no gates on the net labelled da"):
        check(case("mirror"), MIRROR, by="gate")


@pytest.mark.parametrize("order, failing, offset_of_second", [
    ("RABC", ["A"], (5, 0)),
    ("ARBC", ["R", "B", "C"], (-5, 0)),
    ("RBCA", ["A"], (0, 0)),
])
def test_output_moved_one_step_fails_wherever_it_is_listed(case, order, failing, offset_of_second):
    result = check(case("mirror_a_moved"), {name: MIRROR[name] for name in order}, by="drain")
    assert not result.passed
    assert [group.name for group in result.failures] == failing
    assert result.offset_nm(result.groups[1]) == offset_of_second


def test_drain_that_reaches_no_label_fails(case):
    with pytest.raises(CheckError, match=r"diffusion at \(15\.150, 2\.000\) um beside a gate reaches no port label"):
        check(case("mirror_open_drain"), MIRROR, by="drain")


def test_unknown_grouping_fails(case):
    with pytest.raises(CheckError, match="not 'source'"):
        check(case("mirror"), MIRROR, by="source")


# groups from the parameter sets

def test_pair_set_groups_by_gate():
    assert matched_set(ROOT / "primitives" / "pair_cc_nfet.toml") == ({"A": "ga", "B": "gb"}, "gate")


def test_mirror_set_groups_by_drain():
    groups, by = matched_set(ROOT / "primitives" / "mirror_nfet.toml")
    assert (list(groups.items()), by) == (list(MIRROR.items()), "drain")


# a lone device: its one group against its dummies
LONE = ROOT / "tests" / "cases" / "lone"


@pytest.mark.parametrize("cell, groups, by", [
    ("mirror_lone_pfet", {"A": "da", "D": "b"}, "drain"),
    ("cap_lone", {"A": "ta", "D": "sub"}, "plate"),
    ("res_lone", {"A": "pa/na", "D": "sub"}, "resistor"),
])
def test_lone_group_is_held_to_the_dummies(cell, groups, by):
    assert matched_set(LONE / f"{cell}.toml") == (groups, by)


def test_groups_read_from_the_set():
    mirror = tomllib.loads((ROOT / "primitives" / "mirror_nfet.toml").read_text())
    outputs = validate_mirror({**mirror, "reference": 0, "outputs": {"A": 2, "B": 2}, "pattern": "ABBA"})
    assert groups_of("mirror", outputs) == ({"A": "da", "B": "db"}, "drain")
    resistors = tomllib.loads((ROOT / "primitives" / "res_array.toml").read_text())
    other = validate_resarray({**resistors, "groups": {"A": 2, "C": 6}, "pattern": "CCACCACC"})
    assert groups_of("resarray", other) == ({"A": "pa/na", "C": "pc/nc"}, "resistor")


@pytest.mark.parametrize("name, passed, dx", [
    ("under_half", True, Fraction(2499, 1000)),
    ("half_step", False, Fraction(5, 2)),
    ("over_half", False, Fraction(2501, 1000)),
])
def test_lone_group_against_dummies_either_side_of_the_limit(case, name, passed, dx):
    # B's gates alone stand for the lone device, the gates on b for its dummies
    path = case(name)
    for groups, sign in (({"B": "gb", "D": "b"}, -1), ({"D": "b", "B": "gb"}, 1)):
        result = check(path, groups)
        assert result.passed is passed
        assert result.offset_nm(result.groups[1]) == (sign * dx, 0)


def test_report_counts_one_unit_in_the_singular(case):
    result = check(case("pnps"), {"S": "e1", "E": "e8"}, by="emitter")
    assert centroid.report(result)[0].startswith("PASS pnps: centroid of E (e8, 8 emitters) minus S (e1, 1 emitter) ")


def test_missing_or_garbled_set_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        matched_set(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kind = \"mirror\"\nname = \n")
    with pytest.raises(CheckError, match="cannot read"):
        matched_set(garbled)
    other = tmp_path / "other.toml"
    other.write_text("kind = \"inductor\"\nname = \"spiral\"\n")
    with pytest.raises(CheckError, match="'inductor' is not one of"):
        matched_set(other)
    with pytest.raises(CheckError, match="ring_pplus: no matched set is known for kind 'ring'"):
        matched_set(ROOT / "primitives" / "ring_pplus.toml")


def test_command_line_takes_groups_from_the_sets(case, tmp_path, capsys):
    folder = tmp_path / "primitives"
    folder.mkdir()
    (folder / "mirror.toml").write_text((ROOT / "primitives" / "mirror_nfet.toml").read_text())
    (folder / "mirror_a_moved.toml").write_text((ROOT / "primitives" / "mirror_nfet.toml").read_text())
    (folder / "pair.toml").write_text((ROOT / "primitives" / "pair_cc_nfet.toml").read_text())
    pair = case("centred").rename(tmp_path / "pair.gds")

    assert main([str(case("mirror")), str(pair), "--primitives", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("PASS mirror: centroid of A (da, 2 gates) minus R (ref, 2 gates)")
    assert lines[3].startswith("PASS pair: centroid of B (gb, 2 gates) minus A (ga, 2 gates)")

    assert main([str(case("mirror_a_moved")), "--primitives", str(folder)]) == 1
    assert capsys.readouterr().out.startswith("FAIL mirror: centroid of A")

    assert main([str(case("step_x")), "--primitives", str(folder)]) == 1
    assert capsys.readouterr().out.startswith("ERROR")
    with pytest.raises(SystemExit):
        main([str(pair), "--primitives", str(folder), "--by", "drain"])


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="empty file"):
        check(path)


def test_garbage_bytes_fail(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(CheckError, match="not a GDS stream"):
        check(path)


def test_garbage_after_header_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds.GDS_HEADER + random.Random(11).randbytes(4096))
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(path)


def test_truncated_gds_fails(case, tmp_path):
    whole = case("centred").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(path)


def test_empty_cell_fails(tmp_path):
    # what Magic writes when a placement fails: a top cell and nothing in it
    layout = db.Layout()
    layout.create_cell("pair")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no labelled ports"):
        check(path)


# exact moments

def test_moments_of_a_polygon_with_a_hole():
    outer = db.Polygon(db.Box(0, 0, 10, 10))
    outer.insert_hole(db.Box(0, 0, 5, 5))
    area2, moment_x6, moment_y6 = centroid._moments(db.Region(outer))
    assert Fraction(area2, 2) == 75
    # three 5 x 5 squares centred at (7.5, 2.5), (2.5, 7.5) and (7.5, 7.5)
    assert Fraction(moment_x6, 3 * area2) == Fraction(35, 6)
    assert Fraction(moment_y6, 3 * area2) == Fraction(35, 6)


def test_moments_of_an_l_shape():
    shape = db.Region([db.Box(0, 0, 30, 10), db.Box(0, 10, 10, 20)]).merged()
    assert shape.count() == 1
    area2, moment_x6, moment_y6 = centroid._moments(shape)
    assert Fraction(area2, 2) == 400
    assert Fraction(moment_x6, 3 * area2) == Fraction(300 * 15 + 100 * 5, 400)
    assert Fraction(moment_y6, 3 * area2) == Fraction(300 * 5 + 100 * 15, 400)


# command line

def test_command_line_prints_pass_and_fail(case, capsys):
    assert main([str(case("centred"))]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("PASS pair:")
    assert "dx +0.0000 nm, dy +0.0000 nm" in line

    assert main([str(case("centred")), str(case("four_a_side"))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS pair:")
    assert lines[1].startswith("FAIL pair:")
    assert "B (gb, 4 gates) minus A (ga, 4 gates)" in lines[1]
    assert "dx -10.0000 nm, dy +5.0000 nm" in lines[1]


def test_command_line_fails_on_any_error(case, tmp_path, capsys):
    missing = tmp_path / "absent.gds"
    assert main([str(case("centred")), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == f"ERROR {missing}: no such file"


def test_command_line_by_option(case, capsys):
    groups = [argument for name, label in MIRROR.items() for argument in ("--group", f"{name}={label}")]
    assert main([str(case("mirror")), "--by", "drain", *groups]) == 0
    assert main([str(case("mirror_a_moved")), "--by", "drain", *groups]) == 1
    capsys.readouterr()
    with pytest.raises(SystemExit):
        main([str(case("mirror")), "--by", "source"])


def test_command_line_group_option(case, capsys):
    assert main([str(case("step_x")), "--group", "A=gb", "--group", "B=ga"]) == 1
    assert "dx -5.0000 nm" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        main([str(case("step_x")), "--group", "A"])
    with pytest.raises(SystemExit):
        main([str(case("step_x")), "--group", "A=ga", "--group", "A=gb"])


def test_module_runs(case):
    run = subprocess.run([sys.executable, "-m", "kiebit.checks.centroid", str(case("step_x"))],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stdout.startswith("FAIL pair:")


# resistor bodies, MIM plates and pnp emitters

RESISTORS = {"A": "pa/na", "B": "pb/nb"}
CAPACITORS = {"A": "ta", "B": "tb"}
PNPS = {"S": "e1", "E": "e8"}


# A of the resistors case is two bodies in series, found through the bodies from pa and na
@pytest.mark.parametrize("name, groups, by, units, others", [
    ("resistors", RESISTORS, "resistor", [2, 2], 2),
    ("caps", CAPACITORS, "plate", [2, 2], 12),
    ("pnps", PNPS, "emitter", [1, 8], 0),
])
def test_passive_groups_pass(case, name, groups, by, units, others):
    result = check(case(name), groups, by=by)
    assert result.passed
    assert [group.gates for group in result.groups] == units
    assert result.others == others


@pytest.mark.parametrize("name, groups, by, moved", [
    ("resistors_a_moved", RESISTORS, "resistor", (-5, 0)),
    ("resistors_a_moved", {"A": "pb/nb", "B": "pa/na"}, "resistor", (5, 0)),
    ("caps_a_moved", CAPACITORS, "plate", (-5, 0)),
    ("caps_a_moved", {"A": "tb", "B": "ta"}, "plate", (5, 0)),
    ("pnps_s_moved", PNPS, "emitter", (-5, 0)),
    ("pnps_s_moved", {"E": "e8", "S": "e1"}, "emitter", (5, 0)),
])
def test_passive_group_one_step_off_fails(case, name, groups, by, moved):
    result = check(case(name), groups, by=by)
    assert not result.passed
    assert result.offset_nm(result.groups[1]) == moved


def test_resistor_group_needs_both_labels(case):
    with pytest.raises(CheckError, match="group A has no bodies, no port is labelled qa"):
        check(case("resistors"), {"A": "pa/qa", "B": "pb/nb"}, by="resistor")
    with pytest.raises(CheckError, match="same label"):
        check(case("resistors"), {"A": "pa/na", "B": "na/nb"}, by="resistor")


def test_bottom_plate_is_not_a_top_plate(case):
    # via3 on a plate reaches the plate and never the met3 below it
    with pytest.raises(CheckError, match="group B has no plates on the net labelled bot"):
        check(case("caps"), {"A": "ta", "B": "bot"}, by="plate")


def test_pnp_base_is_no_emitter(case):
    with pytest.raises(CheckError, match="group E has no emitters on the net labelled b"):
        check(case("pnps"), {"S": "e1", "E": "b"}, by="emitter")


@pytest.mark.parametrize("cell, groups, by", [
    ("res_array", RESISTORS, "resistor"),
    ("cap_array", CAPACITORS, "plate"),
    ("pnp_array", PNPS, "emitter"),
])
def test_passive_sets_group_by_kind(cell, groups, by):
    assert matched_set(ROOT / "primitives" / f"{cell}.toml") == (groups, by)


def test_command_line_reports_passive_groups(case, capsys):
    assert main([str(case("caps_a_moved")), "--by", "plate", "--group", "A=ta", "--group", "B=tb"]) == 1
    assert capsys.readouterr().out.startswith("FAIL caps: centroid of B (tb, 2 plates) minus A (ta, 2 plates) "
                                              "is dx -5.0000 nm")
    assert main([str(case("resistors")), "--by", "resistor", "--group", "A=pa/na", "--group", "B=pb/nb"]) == 0
    assert "(pb/nb, 2 bodies)" in capsys.readouterr().out
