"""The network's ratio at the sense nodes, drawn and extracted."""

import shutil
from pathlib import Path

import pytest

from kiebit import stagegain
from kiebit.measure import MeasureError
from kiebit.stagegain import Corner, Network, farthest, read_results, report, run

CASES = Path(__file__).parent / "cases" / "stagegain"
SCHEMATIC = CASES / "schematic.spice"
EXTRACTED = CASES / "extracted.spice"
OUTPUTS, SENSES = ("outp", "outn"), ("fbp", "fbn")

@pytest.fixture(scope="module")
def small():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return run("stage", SCHEMATIC, EXTRACTED, OUTPUTS, SENSES, "tt")


def test_the_schematic_reads_its_resistors(small):
    assert small.drawn.r2p == pytest.approx(1000, rel=1e-4)
    assert small.drawn.r1 == pytest.approx(500, rel=1e-4)
    assert small.drawn.gain == pytest.approx(5.0, rel=1e-4)


def test_the_extraction_reads_the_hand_figure(small):
    # The drive wiring is outside the sense points and the port wiring carries no current, so only the
    # junction wiring counts: R2 stays 1000 Ohm and 2R1 becomes 3 + 500 + 3 Ohm. The devices' leakage
    # reads as about 13 ppm.
    assert small.extracted.r2p == pytest.approx(1000, rel=1e-4)
    assert small.extracted.r2n == pytest.approx(1000, rel=1e-4)
    assert small.extracted.r1 == pytest.approx(506, rel=1e-4)
    assert small.shift_pct == pytest.approx((1 + 2000 / 506) / 5 * 100 - 100, abs=1e-4)


def test_a_shift_just_inside_the_limit_passes_and_just_past_fails(small):
    assert small.shift_pct == pytest.approx(-0.94862, abs=1e-4)
    assert report([small], 0.9487)[1]
    assert not report([small], 0.9485)[1]


def corner(name, shift):
    drawn = Network(1000, 500, 1000)
    return Corner(name, drawn, Network(1000 * (1 + shift / 100 * 5 / 4), 500, 1000 * (1 + shift / 100 * 5 / 4)))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_farthest_corner_is_picked_in_either_order(order):
    corners = {"a": corner("a", 0.1), "b": corner("b", -0.2)}
    assert farthest([corners[name] for name in order]).name == "b"


def test_no_corner_fails():
    with pytest.raises(MeasureError, match="no corners"):
        farthest([])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        stagegain.deck("stage", SCHEMATIC, tmp_path / "absent.spice", OUTPUTS, SENSES, "tt")


def test_netlists_with_different_ports_fail(tmp_path):
    garbled = tmp_path / "extracted.spice"
    garbled.write_text(EXTRACTED.read_text().replace(".subckt stage outp outn vss", ".subckt stage outp vss outn"))
    with pytest.raises(MeasureError, match="the ports differ"):
        stagegain.deck("stage", SCHEMATIC, garbled, OUTPUTS, SENSES, "tt")


def test_a_sense_net_without_an_input_device_fails():
    with pytest.raises(MeasureError, match="gate on fbq"):
        stagegain.deck("stage", SCHEMATIC, EXTRACTED, OUTPUTS, ("fbq", "fbn"), "tt")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="0 subcircuits lna_inamp"):
        stagegain.deck("lna_inamp", SCHEMATIC, EXTRACTED, OUTPUTS, SENSES, "tt")


RESULTS = """s_outp = 5.0e-02
s_outn = 0.0
s_current = 2.0e-05
s_sense_p_0 = 3.0e-02
s_sense_n_0 = 2.0e-02
e_outp = 5.0e-02
e_outn = 0.0
e_current = 2.0e-05
e_sense_p_0 = 3.0e-02
e_sense_p_1 = 3.0e-02
e_sense_n_0 = 2.0e-02
"""


def test_printed_results_give_both_networks():
    drawn, extracted = read_results(RESULTS)
    assert drawn.r2p == pytest.approx(1000) and drawn.r1 == pytest.approx(500) and extracted.r2n == pytest.approx(1000)


@pytest.mark.parametrize("text, message", [
    (RESULTS.replace("e_sense_p_1 = 3.0e-02", "e_sense_p_1 = 3.1e-02"), "sense gates differ"),
    (RESULTS.replace("e_current = 2.0e-05\n", ""), "no e_current"),
    (RESULTS.replace("s_current = 2.0e-05", "s_current = -2.0e-05"), "not into the network"),
    (RESULTS.replace("s_outp = 5.0e-02", "s_outp = fifty"), "not a number"),
    (RESULTS + "s_outn = 0.0\n", "printed twice"),
    (RESULTS.replace("e_sense_n_0 = 2.0e-02", "e_sense_n_0 = 4.0e-02"), "not between"),
    (RESULTS + "Error: singular matrix\n", "ngspice"),
])
def test_a_garbled_run_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_results(text)
