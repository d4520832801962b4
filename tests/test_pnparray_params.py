from pathlib import Path

import pytest

from helpers import Variants
from kiebit.netlist import render
from kiebit.params import ParamError, load
from kiebit.params.pnparray import validate_pnparray

ROOT = Path(__file__).resolve().parent.parent
SET = Variants("pnp_array", validate_pnparray)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


def test_library_array_loads():
    params = load(ROOT / "primitives" / "pnp_array.toml")
    assert params.model == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert (params.columns, params.row_count, params.dummy_count) == (5, 5, 16)
    assert [(group, x, y) for group, x, y in params.units if group == "S"] == [("S", 2, 2)]
    assert [params.net(group) for group in "SED"] == ["e1", "e8", "c"]


# unit
def test_small_unit_refused_with_its_reason():
    message = refused("unit", unit="W0p68L0p68")
    assert "4 to 13 %" in message
    assert "use W3p40L3p40" in message


@pytest.mark.parametrize("unit", ["W1p00L1p00", "w3p40l3p40", 3.4, ""])
def test_other_units_refused(unit):
    assert "is not a pnp_05v5 unit of the kit" in refused("unit", unit=unit)


# dummies
def test_dummy_ring_bounds():
    assert validate_pnparray(with_(dummies=1)).dummies == 1
    assert "below the minimum of 1" in refused("dummies", dummies=0)
    assert validate_pnparray(with_(dummies=4)).columns == 11
    assert "above the maximum of 4" in refused("dummies", dummies=5)


@pytest.mark.parametrize("value, words", [("one", "not a number"), (1.5, "not a whole number"),
                                          (True, "not a number")])
def test_garbled_dummies_refused(value, words):
    assert words in refused("dummies", dummies=value)


# pattern
@pytest.mark.parametrize("pattern, words", [
    ("SEE/EEE/EEE", "centroid of S at (0.0, 0.0), not at the middle (1.0, 1.0)"),
    ("EEE/EES/EEE", "centroid of S at (2.0, 1.0)"),
    ("EEE/EEE/ESE", "centroid of S at (1.0, 2.0)"),
])
def test_unequal_centroids_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


@pytest.mark.parametrize("pattern, words", [
    ("EEE/EEE/EEE", "holds 0 units of S"),
    ("ESE/ESE/EEE", "holds 2 units of S"),
    ("EEEESEEEE", "not a grid of 3 rows of 3 units"),
    ("EEEE/ESSE/EEEE", "not a grid of 3 rows of 3 units"),
    ("EEE/ESE/EE", "unequal length"),
    ("EEE/EAE/EEE", "letter other than S, E"),
    ("EEE//EEE", "an empty row"),
    (9, "not a pattern of rows"),
])
def test_bad_patterns_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


# the set as a whole
def test_missing_and_unknown_fields_refused():
    data = dict(GOOD)
    del data["dummies"]
    with pytest.raises(ParamError, match="dummies: is missing"):
        validate_pnparray(data)
    assert "not a field of this primitive" in refused("fingers", fingers=2)


def test_garbled_file_refused():
    with pytest.raises(ParamError, match="cannot read"):
        load(ROOT / "tests" / "cases" / "params" / "pnparray_garbled.toml")


def test_netlist_has_every_unit_once():
    params = load(ROOT / "primitives" / "pnp_array.toml")
    lines = render("pnparray.spice.j2", params).splitlines()
    assert ".subckt pnp_array e1 e8 b c" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 25
    assert sum(words[1:4] == ["c", "b", "e1"] for words in devices) == 1
    assert sum(words[1:4] == ["c", "b", "e8"] for words in devices) == 8
    assert sum(words[1:4] == ["c", "c", "c"] for words in devices) == 16
    assert all(words[4] == params.model and len(words) == 5 for words in devices)
