from pathlib import Path

import pytest

from helpers import Variants
from kiebit.netlist import render
from kiebit.params import ParamError, load, load_caparray
from kiebit.params.caparray import validate_caparray

ROOT = Path(__file__).resolve().parent.parent
SET = Variants("cap_array", validate_caparray)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


def test_library_array_loads():
    params = load(ROOT / "primitives" / "cap_array.toml")
    assert params.groups == (("A", 4), ("B", 12))
    assert (params.columns, params.row_count, params.dummy_count) == (6, 6, 20)
    assert params.ratio == pytest.approx(1 / 3)


# unit size
@pytest.mark.parametrize("field", ["w", "l"])
def test_size_bounds_from_both_sides(field):
    assert validate_caparray(with_(**{field: 2.0}))
    assert "below the minimum of 2.0 um" in refused(field, **{field: 1.99})
    assert validate_caparray(with_(**{field: 30.0}))
    assert "above the maximum of 30.0 um" in refused(field, **{field: 30.01})


@pytest.mark.parametrize("field", ["w", "l"])
def test_size_off_the_centring_grid_refused(field):
    assert validate_caparray(with_(**{field: 10.01}))
    assert "off the 0.01 um grid" in refused(field, **{field: 10.005})


# groups
def test_group_of_zero_units_refused():
    assert "below the minimum of 1" in refused("groups.A", groups={"A": 0, "B": 12})


def test_group_units_upper_bound():
    validate_caparray(with_(groups={"A": 256, "B": 2}, pattern="B" + "A" * 256 + "B"))
    assert "above the maximum of 256" in refused("groups.A", groups={"A": 257, "B": 2},
                                                 pattern="B" + "A" * 257 + "B")


def test_group_a_alone_accepted():
    params = validate_caparray(with_(groups={"A": 4}, pattern="AA/AA"))
    assert params.groups == (("A", 4),)
    assert params.ports == ("ta", "bot", "sub")
    with pytest.raises(ValueError, match="group A alone"):
        params.ratio


@pytest.mark.parametrize("groups, pattern, words", [
    ({"B": 4}, "BB/BB", "B is not exactly the group A, or the groups A and B"),
    ({"A": 4, "B": 12, "C": 2}, GOOD["pattern"], "A, B, C is not exactly the group A, or the groups A and B"),
    ({"A": 4, "C": 12}, GOOD["pattern"], "A, C is not exactly"),
])
def test_other_group_sets_refused(groups, pattern, words):
    assert words in refused("groups", groups=groups, pattern=pattern)


@pytest.mark.parametrize("groups, words", [
    ({}, "nothing is not exactly"),
    ("A=4", "table of group letters"),
])
def test_other_groups_refused(groups, words):
    assert words in refused("groups", groups=groups)


# pattern
def test_pattern_naming_a_group_with_no_units_refused():
    assert "letter other than A, B" in refused("pattern", pattern="BBBB/BCCB/BCCB/BBBB")


@pytest.mark.parametrize("pattern, words", [
    ("BBBB/AABB/AABB/BBBB", "centroid of A at (0.5, 1.5)"),
    ("BBBB/BAAB/BABA/BBBB", "centroid of A at (1.75, 1.5)"),
    ("BBBB/BAAB/BAAB/BBB", "unequal length"),
    ("BBBB/BAAB/BAAB/BBBA", "holds 5 units of A"),
])
def test_bad_patterns_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


# Every place of the inner grid holds A or B, so B is centred exactly when A is;
# A off the middle is tried on both sides of each axis.
@pytest.mark.parametrize("pattern, where", [
    ("BBBB/AABB/AABB/BBBB", "(0.5, 1.5)"),
    ("BBBB/BBAA/BBAA/BBBB", "(2.5, 1.5)"),
    ("BAAB/BAAB/BBBB/BBBB", "(1.5, 0.5)"),
    ("BBBB/BBBB/BAAB/BAAB", "(1.5, 2.5)"),
])
def test_unequal_centroids_refused_either_side(pattern, where):
    assert f"centroid of A at {where}, not at the middle (1.5, 1.5)" in refused("pattern", pattern=pattern)


# dummies
def test_no_dummies_refused():
    assert "below the minimum of 1" in refused("dummies", dummies=0)


def test_dummy_ring_bounds():
    assert validate_caparray(with_(dummies=4)).columns == 12
    assert "above the maximum of 4" in refused("dummies", dummies=5)


# garbled input
@pytest.mark.parametrize("field, value", [("w", "ten"), ("l", None), ("dummies", 1.5),
                                          ("groups", {"A": "four", "B": 12}), ("pattern", 4)])
def test_garbled_value_refused(field, value):
    with pytest.raises(ParamError) as error:
        validate_caparray(with_(**{field: value}))
    assert error.value.field.split(".")[0] == field


def test_garbled_file_refused():
    with pytest.raises(ParamError) as error:
        load_caparray(ROOT / "tests" / "cases" / "params" / "caparray_garbled.toml")
    assert error.value.field == "(file)"


def test_missing_and_unknown_fields_refused():
    data = dict(GOOD)
    del data["dummies"]
    with pytest.raises(ParamError, match="dummies: is missing"):
        validate_caparray(data)
    assert "not a field" in refused("fingers", fingers=2)


def test_wrong_kind_refused():
    with pytest.raises(ParamError, match="'pair' is not 'caparray'"):
        validate_caparray(with_(kind="pair"))


# netlist
def plate_counts(text):
    """Unit rows of a rendered array, and the number of units on each pair of plate nets."""
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    plates = {}
    for row in rows:
        plates[tuple(row[1:3])] = plates.get(tuple(row[1:3]), 0) + 1
    return rows, plates


def test_caparray_netlist():
    params = load(ROOT / "primitives" / "cap_array.toml")
    text = render("caparray.spice.j2", params)
    assert "\n.subckt cap_array ta tb bot sub\n" in text
    rows, plates = plate_counts(text)
    assert plates == {("ta", "bot"): 4, ("tb", "bot"): 12, ("sub", "sub"): 20}
    assert all(row[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for row in rows)
    assert not any(word.startswith("m=") for row in rows for word in row)


def test_lone_caparray_netlist():
    params = validate_caparray(with_(groups={"A": 4}, pattern="AA/AA"))
    text = render("caparray.spice.j2", params)
    assert "\n.subckt cap_array ta bot sub\n" in text
    _, plates = plate_counts(text)
    assert plates == {("ta", "bot"): 4, ("sub", "sub"): 12}
