import importlib.util

import pytest

from helpers import ROOT
from kiebit.measure import MeasureError

SCRIPT = ROOT / "study" / "cascade" / "cascade.py"
spec = importlib.util.spec_from_file_location("cascade", SCRIPT)
cascade = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cascade)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    circuit = (SCRIPT.parent / "cascade.sp").read_text()
    return cascade.operating_point(cascade.corner_table("tt"), tmp_path_factory.mktemp("op"), circuit,
                                   cascade.subcircuits())


def test_gain_from_the_operating_point_matches_the_ac_run(typical):
    # the small-signal sum against a second simulation of the same stage
    assert typical["gain_op"] == pytest.approx(typical["gain_ac"], rel=0.02)


def test_square_law_misses_the_stage_gain(typical):
    square_law = 2 / (1 + typical["eta"])
    assert abs(square_law / typical["gain_ac"] - 1) > 0.05


def test_levels_are_in_volts(typical):
    assert 0.3 < typical["vout"] < 1.0
    assert 0 < typical["vdsat_pair"] < typical["vds_pair"]
    assert 0 < typical["eta"] < 0.5


def test_table_has_a_row_a_corner(typical):
    text = cascade.operating_table({"tt": typical, "other": typical})
    rows = text.splitlines()
    assert len(rows) == 4
    assert rows[2].startswith("| tt | 0.6") and rows[3].startswith("| other |")


def test_broken_circuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="operating point at tt"):
        cascade.operating_point(cascade.corner_table("tt"), tmp_path, "x1 a b nokit_stage\n", cascade.subcircuits())


def test_corner_with_passive_sections_is_refused():
    with pytest.raises(SystemExit, match="ff_cold sets"):
        cascade.corner_table("ff_cold")
