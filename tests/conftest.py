import os
import re
import subprocess
from pathlib import Path

import pytest

from helpers import CASES, ROOT, CaseFolder

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


@pytest.fixture
def case(tmp_path):
    def make(name):
        return CaseFolder(CASES / "centroid").drawn(name, tmp_path)
    return make


def run_bench(bench, case, folder, temp=27):
    """Figures that a bench under benches/primitives prints at tt on a case netlist."""
    body = (ROOT / "benches" / "primitives" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = folder / f"{bench}.sp"
    deck.write_text(
        f"{bench} bench on {case}\n"
        f".lib {LIBRARY} tt\n"
        f".temp {temp}\n"
        ".param vdd=1.8\n"
        f".include {CASES / 'bench' / case}\n"
        f"{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL)
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def bench_runner(bench, names, tmp_path_factory):
    """Runs a bench on a case, each in a folder of its own; a run that prints other figures than names fails."""
    def run(case, temp=27):
        found = run_bench(bench, f"{case}.spice", tmp_path_factory.mktemp(case), temp)
        assert set(found) == set(names), f"{case} printed {found}"
        return found
    return run
