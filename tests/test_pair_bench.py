import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "primitives" / "pair.sp"
CASES = ROOT / "tests" / "cases" / "bench"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^cc_offset_uv\s*=\s*(\S+)\s*$", re.M)


def offset(case, tmp_path):
    """cc_offset_uv of the bench on a case netlist at tt, or None when nothing is printed."""
    body = BENCH.read_text().split("\n", 1)[1]
    deck = tmp_path / "bench.sp"
    deck.write_text(
        f"pair bench on {case}\n"
        f".lib {LIBRARY} tt\n"
        ".temp 27\n"
        ".param vdd=1.8\n"
        f".include {CASES / case}\n"
        f"{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    found = FIGURE.findall(result.stdout)
    return float(found[-1]) if found else None


@pytest.fixture(scope="module")
def one_ohm(tmp_path_factory):
    return {side: offset(f"pair_ohm_{side}.spice", tmp_path_factory.mktemp(side)) for side in "ab"}


# 1 Ohm in one half's source moves its gate by I * R * (1 + gmb / (gm + gds)),
# 20 uV times about 1.23 at tt; a factor of 2 or a lost sign falls outside.
@pytest.mark.parametrize("side", ["a", "b"])
def test_one_ohm_in_either_half(side, one_ohm):
    assert one_ohm[side] is not None
    assert 20.0 * 1.1 < one_ohm[side] < 20.0 * 1.4


def test_halves_in_both_orders_agree(one_ohm):
    assert one_ohm["a"] == pytest.approx(one_ohm["b"], rel=1e-3)


def test_cell_that_does_not_fit_prints_nothing(tmp_path):
    assert offset("pair_wrong_ports.spice", tmp_path) is None
