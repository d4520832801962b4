import re

import pytest

from helpers import ROOT
from kiebit.analysis.spice import library, run

NETLIST = ROOT / "build" / "netlist" / "lna.spice"
BENCHES = ROOT / "benches" / "lna"


def deck(bench, netlist):
    """A bench as signoff runs it at tt: models, temperature and vdd after the title line."""
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    header = f".lib {library()} tt\n.temp 27\n.param vdd=1.8\n.include {netlist}\n"
    return f"{title}\n{header}{body}"


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; make netlists writes it")
    return NETLIST.read_text()


def test_gain_is_positive_with_the_drains_crossed(netlist, tmp_path):
    figures = run(deck("ac", NETLIST), tmp_path, ("gain_1m", "bw_1db_mhz"))
    assert 18.4 < figures["gain_1m"] < 21.6
    assert figures["bw_1db_mhz"] > 10


def test_gain_is_negative_with_the_drains_straight(netlist, tmp_path):
    crossed = re.compile(r"^(Xpair) o1n o1p (inp inn tail vss stage1_pair)$", re.M)
    assert len(crossed.findall(netlist)) == 1
    straight = tmp_path / "straight.spice"
    straight.write_text(crossed.sub(r"\1 o1p o1n \2", netlist))
    figures = run(deck("ac", straight), tmp_path / "run", ("gain_1m",))
    assert figures["gain_1m"] == pytest.approx(-20, rel=0.1)
