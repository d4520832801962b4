"""Group resistance of a resistor array, extracted against drawn."""

import shutil
import subprocess

import pytest

from helpers import ROOT
from kiebit.extracted import Group, main, measure, parse_gain, read_netlist, report, worst
from kiebit.measure import MeasureError
from kiebit.params import load

NETWORK = ROOT / "blocks" / "lna" / "inamp" / "inamp_network.toml"
CASES = ROOT / "tests" / "cases" / "extracted"

# res_high_po sheet and head resistance from the kit's model at tt
SHEET = 325.0


def head(w):
    return 345.8 / (w + 0.156)


@pytest.mark.parametrize("extracted, passed", [(1001.0, True), (1001.001, False), (998.999, False)])
def test_limit_either_side(extracted, passed):
    _, inside = report("net", {"tt": [Group("A", 1000.0, extracted)]}, 0.1)
    assert inside is passed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_both_orders(order):
    groups = [Group("A", 1000.0, 1002.0), Group("B", 500.0, 498.0)]
    assert worst(groups if order else groups[::-1]).letter == "B"


def test_no_groups_fail():
    with pytest.raises(MeasureError, match="no groups"):
        worst([])


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_netlist(tmp_path / "none.spice", "inamp_network")
    with pytest.raises(MeasureError, match="has no .ends"):
        read_netlist(CASES / "garbled.spice", "inamp_network")


def test_gain_of_groups_that_do_not_exist_refused():
    with pytest.raises(MeasureError, match="is not OUTER"):
        parse_gain("A+D/B", ["A", "B", "C"])


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """The network extracted by signoff from the built cell."""
    if not (ROOT / "build" / "gds" / "inamp_network.gds").is_file():
        pytest.fail("build/gds/inamp_network.gds is not built; make layouts builds it")
    folder = tmp_path_factory.mktemp("extract")
    config = folder / "network.toml"
    config.write_text('kind = "analog"\nkit = "sky130"\n[library]\ncells = ["inamp_network"]\n'
                      'layout = "build/gds/{cell}.gds"\nschematic = "build/netlist/{cell}.spice"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", str(config), "inamp_network", "--out", str(folder / "log"),
                          "--to", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "inamp_network.spice"


def test_group_against_the_hand_figure(extraction):
    params = load(NETWORK)
    results = measure(params, ROOT / "build" / "netlist" / "inamp_network.spice", extraction, ["tt"])
    groups = {group.letter: group for group in results["tt"]}
    unit = SHEET * params.l / params.w + head(params.w)
    units = dict(params.groups)
    for letter in "AB":
        hand = unit / units[letter]
        # the kit's model differs from the sheet-and-head figure by about 1 %
        assert groups[letter].drawn == pytest.approx(hand, rel=0.02)
        assert groups[letter].extracted == pytest.approx(hand, rel=0.02)


def test_command_line_fails_past_the_limit(extraction, capsys):
    schematic = ROOT / "build" / "netlist" / "inamp_network.spice"
    status = main([str(NETWORK), "--schematic", str(schematic), "--extracted", str(extraction), "--corners", "tt",
                   "--gain", "A+C/B", "--limit", "0.01"])
    out = capsys.readouterr().out
    assert status == 1 and "FAIL" in out and "gain 1 + (A + C)/B" in out


# listed miss: the strapped network reads about +0.34 % a group against the 0.1 % of the plan
@pytest.mark.xfail(strict=True, reason="each group of the strapped network reads +0.33 to +0.40 % over its bodies")
def test_network_groups_within_a_tenth_of_a_percent(extraction):
    schematic = ROOT / "build" / "netlist" / "inamp_network.spice"
    assert main([str(NETWORK), "--schematic", str(schematic), "--extracted", str(extraction)]) == 0
