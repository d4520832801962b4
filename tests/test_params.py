import subprocess
import sys
from pathlib import Path

import pytest

from helpers import Variants
from kiebit.params import ParamError, load_pair
from kiebit.params.common import centroid
from kiebit.params.pair import validate_pair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "params"

SET = Variants("pair_cc_nfet", validate_pair)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


def test_library_cell_loads():
    params = load_pair(ROOT / "primitives" / "pair_cc_nfet.toml")
    assert params.rows == ["ABBA", "BAAB"]
    assert params.dummy_count == 4
    assert sum(group == "A" for group, _, _ in params.units) == 4


@pytest.mark.parametrize("field, inside, outside, bound", [
    ("w", 0.42, 0.415, "0.42"),
    ("w", 100.0, 100.005, "100.0"),
    ("l", 0.15, 0.145, "0.15"),
    ("l", 20.0, 20.005, "20.0"),
    ("fingers", 1, 0, "1"),
    ("fingers", 32, 33, "32"),
    ("dummies", 1, 0, "1"),
    ("dummies", 4, 5, "4"),
])
def test_bounds_from_both_sides(field, inside, outside, bound):
    validate_pair(with_(**{field: inside}))
    message = refused(field, **{field: outside})
    assert bound in message


def test_multiplicity_bounds():
    validate_pair(with_(multiplicity=64))
    assert "64" in refused("multiplicity", multiplicity=68)
    assert "below the minimum of 1" in refused("multiplicity", multiplicity=0)


def test_lvt_pfet_has_its_own_length_minimum():
    validate_pair(with_(device="pfet_01v8_lvt", guard="nwell", l=0.35))
    assert "0.35" in refused("l", device="pfet_01v8_lvt", guard="nwell", l=0.345)


def test_off_grid_size_refused():
    assert "grid" in refused("w", w=4.002)


@pytest.mark.parametrize("pattern", ["ABAB", "AB/AB", "AABB"])
def test_unequal_centroids_refused(pattern):
    assert "centroid" in refused("pattern", pattern=pattern, multiplicity=2)


def test_centroid_of_cross_coupled_tile():
    assert centroid("ABBA/BAAB", "A") == centroid("ABBA/BAAB", "B")
    assert centroid("ABAB", "B")[0] - centroid("ABAB", "A")[0] == 1


@pytest.mark.parametrize("pattern, words", [
    ("AAAA/AAAA", "no units"),
    ("ABCA/BAAB", "letter"),
    ("ABBA/BAA", "unequal length"),
    ("", "pattern"),
    ("ABBA//BAAB", "empty row"),
])
def test_malformed_patterns_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


def test_multiplicity_must_fill_whole_tiles():
    validate_pair(with_(multiplicity=8))
    assert "multiple" in refused("multiplicity", multiplicity=6)


@pytest.mark.parametrize("field, value", [
    ("w", "4u"), ("w", True), ("l", float("nan")), ("fingers", 2.5), ("dummies", "one"),
])
def test_garbled_values_refused(field, value):
    assert "number" in refused(field, **{field: value}) or "finite" in refused(field, **{field: value})


def test_unknown_device_and_wrong_ring_refused():
    refused("device", device="nfet_nokit")
    assert "nwell" in refused("guard", device="pfet_01v8", guard="pplus")


def test_missing_and_unknown_fields_refused():
    data = dict(GOOD)
    del data["dummies"]
    with pytest.raises(ParamError, match="dummies: is missing"):
        validate_pair(data)
    refused("colour", colour="red")


def test_garbled_file_refused():
    with pytest.raises(ParamError, match="cannot read"):
        load_pair(CASES / "pair_garbled.toml")
    with pytest.raises(ParamError, match="cannot read"):
        load_pair(CASES / "absent.toml")


def test_build_stops_with_the_field_and_bound(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "kiebit.build", str(CASES / "pair_bad_l.toml"), "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "pair_bad_l: l: 0.145 um is below the minimum of 0.15 um" in result.stderr
    assert not (tmp_path / "netlist").exists() or not any((tmp_path / "netlist").iterdir())


def test_one_row_needs_an_even_count_a_side():
    validate_pair(with_(pattern="ABBA", multiplicity=2))
    validate_pair(with_(pattern="ABABBABA", multiplicity=4))
    assert "even" in refused("multiplicity", pattern="ABBA", multiplicity=3)


# pin currents
def test_named_currents_are_kept_sorted_and_others_read_zero():
    params = validate_pair(with_(currents={"s": 1.9, "da": 0.95}))
    assert params.currents == (("da", 0.95), ("s", 1.9))
    assert params.current("s") == 1.9 and params.current("db") == 0.0


def test_currents_may_be_left_out():
    assert validate_pair(GOOD).currents == ()


@pytest.mark.parametrize("currents, field, words", [
    ({"vdd": 1.0}, "currents", "'vdd' is not a port"),
    ({"s": -0.001}, "currents.s", "-0.001 mA is below the minimum of 0.0 mA"),
    ({"s": 20.001}, "currents.s", "20.001 mA is above the maximum of 20.0 mA"),
    ({"s": "1 mA"}, "currents.s", "'1 mA' is not a number"),
    ([1.0], "currents", "is not a table of ports to mA"),
])
def test_garbled_or_out_of_range_currents_refused(currents, field, words):
    assert words in refused(field, currents=currents)


def test_currents_at_the_bounds_accepted():
    assert validate_pair(with_(currents={"s": 0.0, "da": 20.0})).current("da") == 20.0
