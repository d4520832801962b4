import math
from pathlib import Path

import pytest

from helpers import Variants
from kiebit.params import ParamError, RingParams, load, load_ring
from kiebit.params.ring import validate_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "params"

SET = Variants("ring_pplus", validate_ring)
GOOD, with_, refused = SET.good, SET.with_, SET.refused


@pytest.mark.parametrize("name, guard", [("ring_pplus", "pplus"), ("ring_nwell", "nwell")])
def test_library_cells_load(name, guard):
    params = load(ROOT / "primitives" / f"{name}.toml")
    assert isinstance(params, RingParams)
    assert (params.name, params.guard) == (name, guard)
    assert load_ring(ROOT / "primitives" / f"{name}.toml") == params


@pytest.mark.parametrize("field, inside, outside, bound", [
    ("inner_width", 0.375, 0.37, "minimum of 0.375 um"),
    ("inner_width", 1000.0, 1000.005, "maximum of 1000.0 um"),
    ("inner_height", 0.375, 0.37, "minimum of 0.375 um"),
    ("inner_height", 1000.0, 1000.005, "maximum of 1000.0 um"),
    ("width", 0.29, 0.285, "minimum of 0.29 um"),
    ("width", 10.0, 10.005, "maximum of 10.0 um"),
])
def test_bounds_from_both_sides(field, inside, outside, bound):
    assert getattr(validate_ring(with_(**{field: inside})), field) == inside
    message = refused(field, **{field: outside})
    assert f"ring_pplus: {field}: " in message and bound in message


@pytest.mark.parametrize("field", ["inner_width", "inner_height", "width"])
def test_off_grid_refused(field):
    assert "off the 0.005 um grid" in refused(field, **{field: 5.0025})


@pytest.mark.parametrize("value", ["wide", True, math.nan, math.inf, [1.0]])
@pytest.mark.parametrize("field", ["inner_width", "inner_height", "width"])
def test_garbled_value_refused(field, value):
    refused(field, **{field: value})


@pytest.mark.parametrize("guard", ["deepnwell", "PPLUS", 1, ""])
def test_unknown_guard_refused(guard):
    assert "pplus, nwell" in refused("guard", guard=guard)


def test_missing_and_unknown_fields_refused():
    data = with_()
    del data["width"]
    with pytest.raises(ParamError) as error:
        validate_ring(data)
    assert error.value.field == "width" and "is missing" in str(error.value)
    assert "is not a field" in refused("fingers", fingers=2)


def test_other_kind_refused():
    assert "is not 'ring'" in refused("kind", kind="pair")


def test_garbled_file_refused():
    with pytest.raises(ParamError) as error:
        load(CASES / "ring_garbled.toml")
    assert error.value.field == "(file)"
