"""Wiring capacitance read from an extracted netlist."""

from pathlib import Path

import pytest

from kiebit.measure import MeasureError
from kiebit.wiring import between, capacitances, main, mirrored, net_of, total

SMALL = Path(__file__).parent / "cases" / "wiring" / "small.spice"


def test_nodes_belong_to_the_net_before_the_double_underscore():
    assert net_of("d1__a_1142_17557n17") == "d1"
    assert net_of("vss") == "vss"


def test_a_pair_is_summed_over_its_nodes_in_either_order():
    table = capacitances(SMALL, "top")
    assert between(table, "a", "b") == pytest.approx(2.0e-15)
    assert between(table, "b", "a") == pytest.approx(2.0e-15)


def test_a_net_total_takes_every_neighbour():
    table = capacitances(SMALL, "top")
    assert total(table, "a") == pytest.approx(4.0e-15)
    assert total(table, "b") == pytest.approx(5.0e-15)


def test_only_the_named_subcircuit_is_read():
    assert between(capacitances(SMALL, "other"), "a", "b") == pytest.approx(1e-12)
    assert between(capacitances(SMALL), "a", "b") == pytest.approx(1e-12 + 2e-15)


def test_a_pair_without_a_capacitor_fails():
    with pytest.raises(MeasureError, match="no capacitance between a and c"):
        between(capacitances(SMALL, "top"), "a", "c")


def test_a_net_without_a_capacitor_fails():
    with pytest.raises(MeasureError, match="no capacitance on net c"):
        total(capacitances(SMALL, "top"), "c")


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit lna_opamp"):
        capacitances(SMALL, "lna_opamp")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no extracted netlist"):
        capacitances(tmp_path / "absent.spice")


@pytest.mark.parametrize("card", ["Cw5 a b 1.2x", "Cw5 a b"])
def test_a_garbled_capacitor_fails(tmp_path, card):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace("Cw3 b vss 3.0e-15", card))
    with pytest.raises(MeasureError):
        capacitances(path, "top")


def test_main_prints_pairs_and_totals_and_fails_on_a_missing_pair(capsys):
    assert main([str(SMALL), "a:b", "a", "--cell", "top"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["a b 2.0000 fF", "a 4.0000 fF"]
    assert main([str(SMALL), "a:c", "--cell", "top"]) == 1


def table_of(a, b):
    return {("a", "vss"): a, ("b", "vss"): b}


@pytest.mark.parametrize("a, b", [(1.0, 1.02), (1.02, 1.0)])
def test_mirrored_nets_two_percent_apart_pass_in_either_order(a, b):
    rows, passed = mirrored(table_of(a * 1e-13, b * 1e-13), [("a", "b")])
    assert passed and rows[0][4] == pytest.approx(2.0)


@pytest.mark.parametrize("a, b", [(1.0, 1.0201), (1.0201, 1.0)])
def test_mirrored_nets_just_past_two_percent_fail_in_either_order(a, b):
    _, passed = mirrored(table_of(a * 1e-13, b * 1e-13), [("a", "b")])
    assert not passed


def test_a_mirrored_net_without_capacitance_fails():
    with pytest.raises(MeasureError, match="no capacitance on net c"):
        mirrored(table_of(1e-13, 1e-13), [("a", "c")])


def test_main_mirrored_prints_each_pair_and_fails_on_one_apart(capsys):
    assert main([str(SMALL), "--cell", "top", "--mirrored", "a:b"]) == 1
    assert "a 4.00 fF, b 5.00 fF, 25.00 % apart: FAIL" in capsys.readouterr().out
    assert main([str(SMALL), "--cell", "top", "--mirrored", "a"]) == 1
