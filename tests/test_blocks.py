import copy
import tomllib
from pathlib import Path

import pytest

from kiebit import blocks
from kiebit.params import load as load_set

ROOT = Path(__file__).resolve().parent.parent
LNA = ROOT / "blocks" / "lna" / "lna.toml"
NETWORK = ROOT / "blocks" / "lna" / "inamp" / "inamp_network.toml"
CASES = Path(__file__).parent / "cases" / "blocks"


@pytest.fixture
def data():
    return tomllib.loads(LNA.read_text())


def test_lna_spec_loads():
    spec = blocks.load(LNA)
    assert spec["block"] == "lna"
    assert spec["stage1"]["pair_fingers"] == 80
    assert spec["stage2"]["connection"] == "parallel"
    assert blocks.stage2_gain(spec) == pytest.approx(1 + 54 / 14)
    assert spec["opamp"]["gate_pf_max"] == 0.15


def test_stage2_matches_the_network_set():
    stage2 = blocks.load(LNA)["stage2"]
    network = load_set(NETWORK)
    groups = dict(network.groups)
    assert (network.w, network.l) == (stage2["unit_w"], stage2["unit_l"])
    assert groups["A"] == groups["C"] == stage2["units_r2"]
    assert groups["B"] == stage2["units_2r1"]
    assert network.connection == stage2["connection"]


@pytest.mark.parametrize("connection, units_2r1, units_r2, gain", [
    ("series", 4, 11, 6.5),
    ("series", 11, 4, 1 + 8 / 11),
    ("parallel", 4, 11, 1 + 8 / 11),
    ("parallel", 11, 4, 6.5),
])
def test_stage2_gain_of_each_connection(data, connection, units_2r1, units_r2, gain):
    changed = copy.deepcopy(data)
    changed["stage2"].update(connection=connection, units_2r1=units_2r1, units_r2=units_r2)
    assert blocks.stage2_gain(blocks.check(changed)) == pytest.approx(gain)


@pytest.mark.parametrize("case, message", [("garbled", "cannot read"), ("missing_field", "stage1.noise_nv is missing"),
                                           ("text_value", "is not a number")])
def test_bad_files_are_refused(case, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.load(CASES / f"{case}.toml")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.load(tmp_path / "lna.toml")


def test_name_must_match_the_file(tmp_path):
    (tmp_path / "other.toml").write_text(LNA.read_text())
    with pytest.raises(blocks.BlockError, match="does not match"):
        blocks.load(tmp_path / "other.toml")


def edit(data, section, field, value):
    changed = copy.deepcopy(data)
    changed[section][field] = value
    return changed


@pytest.mark.parametrize("section, field, value, message", [
    ("stage1", "pair_fingers", 80.5, "whole number"),
    ("stage1", "branch_ma", 0.0, "above zero"),
    ("stage1", "branch_ma", -1.0, "above zero"),
    ("stage1", "gain", float("nan"), "not finite"),
    ("stage1", "gain", True, "not a number"),
    ("stage1", "device", "", "not a name"),
    ("stage1", "bleed_share", 1.0, "no current"),
    ("stage1", "bleed_share", 1.01, "no current"),
    ("conditions", "vdd_min", 1.98, "not below"),
    ("conditions", "vdd_min", 1.99, "not below"),
    ("conditions", "temp_max", -40.0, "not below"),
    ("conditions", "input_cm", 1.62, "not below vdd_min"),
    ("coupling", "colour", 1.0, "not a field"),
    ("stage2", "connection", "ladder", "'ladder' is not one of series, parallel"),
    ("stage2", "connection", "Parallel", "is not one of series, parallel"),
    ("stage2", "connection", "", "not a name"),
    ("stage2", "connection", 1.0, "not a name"),
    ("opamp", "supply_ma_max", 0.0, "above zero"),
    ("opamp", "headroom_mv_min", -100.0, "above zero"),
    ("opamp", "gate_pf_max", "0.15 pF", "not a number"),
])
def test_garbled_fields_are_refused(data, section, field, value, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.check(edit(data, section, field, value))


def test_limits_just_inside_pass(data):
    spec = blocks.check(edit(edit(data, "stage1", "bleed_share", 0.99), "conditions", "input_cm", 1.61))
    assert spec["stage1"]["bleed_share"] == 0.99


def test_bounds_in_either_order(data):
    swapped = edit(edit(data, "conditions", "vdd_min", 1.98), "conditions", "vdd_max", 1.62)
    with pytest.raises(blocks.BlockError, match="not below"):
        blocks.check(swapped)


def test_negative_temperature_and_phase_are_allowed(data):
    spec = blocks.check(data)
    assert spec["conditions"]["temp_min"] == -40.0
    assert spec["stage2"]["loop_phase_deg"] == -80.0


def test_missing_section_and_unknown_section_are_refused(data):
    without = copy.deepcopy(data)
    del without["opamp"]
    with pytest.raises(blocks.BlockError, match=r"\[opamp\] is missing"):
        blocks.check(without)
    with pytest.raises(blocks.BlockError, match="not a section"):
        blocks.check({**data, "limits": {}})


def test_block_name_is_checked(data):
    with pytest.raises(blocks.BlockError, match="block name"):
        blocks.check({**data, "block": "no name"})


@pytest.mark.parametrize("section, field", [("stage2", "connection"), ("opamp", "gate_pf_max"),
                                            ("opamp", "supply_ma_max"), ("opamp", "headroom_mv_min")])
def test_new_fields_are_required(data, section, field):
    without = copy.deepcopy(data)
    del without[section][field]
    with pytest.raises(blocks.BlockError, match=f"{section}.{field} is missing"):
        blocks.check(without)
