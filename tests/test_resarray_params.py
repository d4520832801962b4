from pathlib import Path

import pytest

from helpers import Variants
from kiebit.netlist import render
from kiebit.params import ParamError, load, load_resarray
from kiebit.params.resarray import validate_resarray

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "params"
SET = Variants("res_array", validate_resarray)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


def test_library_array_loads():
    params = load(ROOT / "primitives" / "res_array.toml")
    assert params.ports == ["pa", "na", "pb", "nb", "sub"]
    assert params.model == "sky130_fd_pr__res_high_po_1p41"
    assert params.ratio("B", "A") == 3
    assert params.dummy_count == 2
    assert [group for group, _, _ in params.units] == list("DBBABBABBD")


# bounds
@pytest.mark.parametrize("field, inside, outside, bound", [
    ("w", 0.35, 0.345, "minimum of 0.35"),
    ("w", 5.73, 5.735, "maximum of 5.73"),
    ("l", 0.51, 0.5, "minimum of 0.51"),
    ("l", 100.0, 100.01, "maximum of 100.0"),
    ("dummies", 1, 0, "minimum of 1"),
    ("dummies", 4, 5, "maximum of 4"),
])
def test_bounds_from_both_sides(field, inside, outside, bound):
    validate_resarray(with_(**{field: inside}))
    assert bound in refused(field, **{field: outside})


@pytest.mark.parametrize("w", [0.69, 1.4, 1.415, 2.0])
def test_width_the_generator_does_not_draw_refused(w):
    if w == 0.69:
        assert validate_resarray(with_(w=w)).model == "sky130_fd_pr__res_high_po_0p69"
    else:
        assert "not a width that the generator draws" in refused("w", w=w)


def test_length_off_its_grid_refused():
    validate_resarray(with_(l=14.11))
    assert "0.01 um grid" in refused("l", l=14.105)


def test_group_units_bounds_from_both_sides():
    validate_resarray(with_(groups={"A": 2, "B": 64}, pattern="B" * 32 + "AA" + "B" * 32))
    assert "maximum of 64" in refused("groups.B", groups={"A": 2, "B": 65},
                                      pattern="B" * 32 + "AA" + "B" * 33)


def test_no_dummies_refused():
    assert "below the minimum of 1" in refused("dummies", dummies=0)


def test_group_of_zero_units_refused():
    assert "below the minimum of 1" in refused("groups.A", groups={"A": 0, "B": 6})


def test_pattern_naming_a_group_without_units_refused():
    assert "letter" in refused("pattern", pattern="BBACCABB")
    assert "letter" in refused("pattern", groups={"B": 6}, pattern="BBABBABB")


@pytest.mark.parametrize("pattern, words", [
    ("BBBABBAB", "centroid of A"),
    ("ABBBBBAB", "centroid of A"),
    ("BBABBAB", "holds 5 units of B"),
    ("BBABB/ABB", "unequal length"),
    ("", "pattern of rows"),
])
def test_bad_patterns_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


# with three groups the check must name whichever one is off, first or later
@pytest.mark.parametrize("pattern, letter", [("CBCACABC", "A"), ("CBACCACB", "B")])
def test_unequal_centroids_refused_whichever_group(pattern, letter):
    validate_resarray(with_(groups={"A": 2, "B": 2, "C": 4}, pattern="CBACCABC"))
    message = refused("pattern", groups={"A": 2, "B": 2, "C": 4}, pattern=pattern)
    assert f"centroid of {letter}" in message


def test_two_rows_share_one_middle():
    validate_resarray(with_(groups={"A": 4, "B": 4}, pattern="ABBA/BAAB"))
    assert "centroid of A" in refused("pattern", groups={"A": 2, "B": 2}, pattern="AB/AB")


@pytest.mark.parametrize("field, value, words", [
    ("w", "1.41u", "not a number"),
    ("l", True, "not a number"),
    ("l", float("inf"), "not finite"),
    ("dummies", 1.5, "whole number"),
    ("connection", "serial", "one of series, parallel"),
    ("groups", "A=2", "table of group letters"),
    ("groups", {}, "table of group letters"),
    ("groups", {"D": 2, "B": 6}, "group letter"),
    ("groups", {"a": 2, "B": 6}, "group letter"),
])
def test_garbled_values_refused(field, value, words):
    assert words in refused(field, **{field: value})


def test_garbled_group_count_refused():
    assert "whole number" in refused("groups.A", groups={"A": 2.5, "B": 6})


def test_missing_and_unknown_fields_refused():
    data = dict(GOOD)
    del data["connection"]
    with pytest.raises(ParamError, match="connection: is missing"):
        validate_resarray(data)
    refused("guard", guard="pplus")


# straps
def test_straps_follow_the_connection_unless_named():
    assert validate_resarray(with_(connection="parallel")).straps
    assert not validate_resarray(with_()).straps
    assert not validate_resarray(with_(connection="parallel", straps=False)).straps
    assert validate_resarray(with_(connection="parallel", straps=True)).straps


def test_straps_on_a_series_chain_refused():
    validate_resarray(with_(straps=False))
    assert "only a parallel connection" in refused("straps", straps=True)


@pytest.mark.parametrize("value", [1, "true", None])
def test_garbled_straps_refused(value):
    assert "not true or false" in refused("straps", connection="parallel", straps=value)


def test_garbled_file_refused():
    with pytest.raises(ParamError, match="cannot read"):
        load_resarray(CASES / "resarray_garbled.toml")
    with pytest.raises(ParamError, match="'pair' is not 'resarray'"):
        load_resarray(CASES / "pair_bad_l.toml")


# netlist
def devices(params):
    return [line.split() for line in render("resarray.spice.j2", params).splitlines() if line.startswith("X")]


def path_length(rows, start, end):
    """Units on the one path from start to end through nets joining exactly two units."""
    count, net, used = 0, start, set()
    while net != end:
        step = [row for row in rows if net in row[1:3] and row[0] not in used]
        assert len(step) == 1, f"{net} is on {len(step)} more units"
        used.add(step[0][0])
        net = step[0][2] if step[0][1] == net else step[0][1]
        count += 1
    assert len(used) == len(rows)
    return count


def test_series_groups_are_one_chain_each():
    params = load(ROOT / "primitives" / "res_array.toml")
    rows = devices(params)
    assert all(row[3:] == ["sub", "sky130_fd_pr__res_high_po_1p41", "l=14.1"] for row in rows)
    for letter, units in params.groups:
        group = [row for row in rows if row[0].startswith(f"X{letter}_")]
        assert path_length(group, f"p{letter.lower()}", f"n{letter.lower()}") == units


def test_two_row_series_chain():
    params = validate_resarray(with_(groups={"A": 4, "B": 4}, pattern="ABBA/BAAB"))
    rows = devices(params)
    for letter in "AB":
        group = [row for row in rows if row[0].startswith(f"X{letter}_")]
        assert path_length(group, f"p{letter.lower()}", f"n{letter.lower()}") == 4


def test_parallel_groups_between_their_ends():
    params = validate_resarray(with_(connection="parallel"))
    rows = devices(params)
    assert params.ratio("B", "A") == pytest.approx(1 / 3)
    for letter, units in params.groups:
        group = [row for row in rows if row[0].startswith(f"X{letter}_")]
        assert len(group) == units
        assert all(row[1:3] == [f"p{letter.lower()}", f"n{letter.lower()}"] for row in group)


def test_dummies_on_sub():
    params = load(ROOT / "primitives" / "res_array.toml")
    dummies = [row for row in devices(params) if row[0].startswith("XD_")]
    assert [row[0] for row in dummies] == ["XD_0_0", "XD_9_0"]
    assert all(row[1:4] == ["sub", "sub", "sub"] for row in dummies)
    assert "m=" not in render("resarray.spice.j2", params)


def test_lone_body_between_its_dummies():
    params = validate_resarray(with_(groups={"A": 1}, pattern="A", w=2.85, l=5.0))
    assert params.ports == ["pa", "na", "sub"]
    assert [row[:3] for row in devices(params)] == [["XD_0_0", "sub", "sub"], ["XA_1_0", "pa", "na"],
                                                    ["XD_2_0", "sub", "sub"]]
    assert "\n.subckt res_array pa na sub\n" in render("resarray.spice.j2", params)
