from pathlib import Path

import pytest

from helpers import Variants
from kiebit.netlist import render
from kiebit.params import ParamError, load, load_mirror
from kiebit.params.mirror import validate_mirror

ROOT = Path(__file__).resolve().parent.parent
SET = Variants("mirror_nfet", validate_mirror)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


def test_library_mirrors_load():
    nfet = load(ROOT / "primitives" / "mirror_nfet.toml")
    pfet = load_mirror(ROOT / "primitives" / "mirror_pfet.toml")
    assert nfet.ports == ["ref", "da", "db", "dc", "s", "b"]
    assert [nfet.ratio(letter) for letter in "ABC"] == [1, 2, 4]
    assert pfet.guard == "nwell"


def test_output_of_zero_units_refused():
    assert "below the minimum of 1" in refused("outputs.A", outputs={"A": 0, "B": 4, "C": 8})


def test_reference_bounds_from_both_sides():
    validate_mirror(with_(reference=0, outputs={"A": 2}, pattern="AA"))
    assert "below the minimum of 0" in refused("reference", reference=-1)
    validate_mirror(with_(reference=64, outputs={"A": 64}, pattern="A" * 32 + "R" * 64 + "A" * 32))
    assert "above the maximum of 64" in refused("reference", reference=65)


# a lone device: no reference units, ref only the outputs' gate
LONE = {"reference": 0, "outputs": {"A": 4}, "pattern": "AA/AA"}


def test_reference_of_zero_accepted():
    params = validate_mirror(with_(**LONE))
    assert params.reference == 0
    assert params.ports == ["ref", "da", "s", "b"]
    assert {group for group, _, _ in params.units} == {"A", "D"}
    with pytest.raises(ValueError, match="no reference units"):
        params.ratio("A")


@pytest.mark.parametrize("pattern", ["ARRA", "AA/RR", "RAAR"])
def test_reference_letter_refused_without_reference_units(pattern):
    assert "holds R, but a mirror with a reference of 0" in refused("pattern", reference=0, outputs={"A": 2},
                                                                    pattern=pattern)


def test_lone_pattern_still_centred():
    assert "centroid of A" in refused("pattern", reference=0, outputs={"A": 2, "B": 2}, pattern="AABB")
    validate_mirror(with_(reference=0, outputs={"A": 2, "B": 2}, pattern="ABBA"))


def test_output_units_upper_bound():
    validate_mirror(with_(reference=1, outputs={"A": 64}, pattern="A" * 32 + "R" + "A" * 32))
    assert "above the maximum of 64" in refused("outputs.A", outputs={"A": 65, "B": 4, "C": 8})


@pytest.mark.parametrize("outputs, words", [
    ({}, "table of group letters"),
    ("A=2", "table of group letters"),
    ({"R": 2}, "group letter"),
    ({"a": 2}, "group letter"),
    ({"AB": 2}, "group letter"),
])
def test_malformed_outputs_refused(outputs, words):
    assert words in refused("outputs", outputs=outputs)


@pytest.mark.parametrize("pattern, words", [
    ("CBCARCBC/CBCRACBX", "letter"),
    ("CBCARCBC/CBCRACB", "unequal length"),
    ("CBCARCBC/CBCRACBA", "holds 3 units of A"),
    ("CBCARCBC/CBCARCBC", "centroid of R"),
    ("CBCARCBC/CBCRACCB", "centroid of B"),
])
def test_bad_patterns_refused(pattern, words):
    assert words in refused("pattern", pattern=pattern)


def test_group_named_in_pattern_without_units_refused():
    assert "letter" in refused("pattern", outputs={"A": 2, "B": 4})


def test_wrong_kind_refused():
    with pytest.raises(ParamError, match="kind"):
        validate_mirror(with_(kind="pair"))
    with pytest.raises(ParamError, match="'pair' is not 'mirror'"):
        load_mirror(ROOT / "tests" / "cases" / "params" / "pair_bad_l.toml")
    with pytest.raises(ParamError, match="'inductor' is not one of pair, mirror"):
        load(ROOT / "tests" / "cases" / "params" / "unknown_kind.toml")


def test_mirror_netlist():
    params = load(ROOT / "primitives" / "mirror_nfet.toml")
    rows = [line.split() for line in render("mirror.spice.j2", params).splitlines()
            if line.startswith("X")]
    drains = {}
    for row in rows:
        drains[row[1]] = drains.get(row[1], 0) + 1
    assert drains == {"ref": 4, "da": 4, "db": 8, "dc": 16, "b": 8}
    assert all(row[2:5] == ["ref", "s", "b"] for row in rows if row[1] != "b")
    assert all(row[5:] == ["sky130_fd_pr__nfet_01v8", "w=2", "l=2"] for row in rows)


def test_lone_netlist_has_no_diode():
    params = validate_mirror(with_(**LONE, device="pfet_01v8", guard="nwell"))
    text = render("mirror.spice.j2", params)
    assert "\n.subckt mirror_nfet ref da s b\n" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    units = [row for row in rows if row[1] != "b"]
    assert len(units) == 4 * 2 and len(rows) == 8 * 2
    assert all(row[1:5] == ["da", "ref", "s", "b"] for row in units)
    assert not any(row[1] == row[2] for row in units)
