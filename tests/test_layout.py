"""Magic script of the pair, written without running Magic."""

import re
import tomllib
from pathlib import Path

import pytest

from kiebit.layout.pair import tcl
from kiebit.params import ParamError, load_pair
from kiebit.params.pair import validate_pair

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_CELL = ROOT / "primitives" / "pair_cc_nfet.toml"
GDS = "build/gds/pair_cc_nfet.gds"

SET = tomllib.loads(LIBRARY_CELL.read_text())


def script(**changes):
    return tcl(validate_pair({**SET, **changes}), GDS)


def test_same_set_gives_same_script():
    params = load_pair(LIBRARY_CELL)
    assert tcl(params, GDS) == tcl(load_pair(LIBRARY_CELL), GDS)


@pytest.mark.parametrize("changes", [
    {"w": 2.0},
    {"l": 0.5},
    {"fingers": 4},
    {"multiplicity": 8},
    {"pattern": "BAAB/ABBA"},
    {"dummies": 2},
    {"device": "nfet_01v8_lvt"},
])
def test_changed_set_gives_other_script(changes):
    assert script(**changes) != script()


def test_every_unit_drawn_once():
    params = validate_pair(SET)
    text = tcl(params, GDS)
    drawn = re.findall(r"magic::gencell sky130::sky130_fd_pr__nfet_01v8 (\S+) ", text)
    assert sorted(drawn) == sorted(f"{group}_{column}_{row}" for group, column, row in params.units)
    assert len(drawn) == 12


def test_every_port_labelled_and_made():
    text = script()
    labels = re.findall(r"label (\S+) c (m1|m2)\n    port make (\d)", text)
    assert [(name, index) for name, _, index in labels] == [
        ("da", "1"), ("db", "2"), ("ga", "3"), ("gb", "4"), ("s", "5"), ("b", "6")]


def test_gds_path_kept_relative():
    text = script()
    assert "gds write {build/gds/pair_cc_nfet.gds}" in text
    assert text.rstrip().endswith("quit -noprompt")


@pytest.mark.parametrize("changes", [{"l": 0.755}, {"l": 0.755, "fingers": 1}, {"w": 1.005, "fingers": 3}])
def test_coordinates_on_grid(changes):
    for value in re.findall(r"(-?\d+\.\d+)um", script(**changes)):
        assert round(float(value) * 1000) % 5 == 0, value


def test_pfet_refused():
    with pytest.raises(ParamError) as error:
        script(device="pfet_01v8", guard="nwell")
    assert error.value.field == "device"


def test_short_multi_finger_gate_refused():
    with pytest.raises(ParamError) as error:
        script(l=0.255)
    assert error.value.field == "l"


def test_short_single_finger_gate_drawn():
    assert "nf 1" in script(l=0.255, fingers=1)
