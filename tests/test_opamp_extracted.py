"""The op-amp's follower margin after extraction, at the corners the plan holds it to."""

import importlib.util
import subprocess

import pytest

from helpers import ROOT

SCRIPT = ROOT / "study" / "opamp" / "opamp.py"
spec = importlib.util.spec_from_file_location("opamp_study_extracted", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

MARGIN_DEG = 55.0


@pytest.fixture(scope="module")
def margins(tmp_path_factory):
    """Follower margin of the cm bench on the extracted lna_opamp at each follower corner."""
    gds = ROOT / "build" / "gds" / "lna_opamp.gds"
    if not gds.is_file():
        pytest.fail("build/gds/lna_opamp.gds is missing; make layouts builds it")
    subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna_opamp"], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    folder = tmp_path_factory.mktemp("opamp_extracted")
    netlist = study.opamp_netlist(ROOT / "build" / "netlist" / "lna_inamp.spice",
                                  ROOT / "build" / "extracted" / "lna_opamp.spice", folder)
    chosen = [corner for corner in study.corners() if corner.name in study.FOLLOWER_CORNERS]
    assert len(chosen) == len(study.FOLLOWER_CORNERS)
    found = study.run([(corner, "cm") for corner in chosen], folder, netlist, 4)
    for corner, figures in found.items():
        if "error" in figures:
            pytest.fail(f"{corner.name}: {figures['error']}")
    return {corner.name: figures["pm_follower"] for corner, figures in found.items()}


def test_every_follower_corner_is_measured(margins):
    assert set(margins) == set(study.FOLLOWER_CORNERS)
    assert all(20 < margin < 90 for margin in margins.values())


@pytest.mark.xfail(strict=True, reason="listed miss: after extraction the follower margin is 51.1 deg at ff_cold, "
                                       "49.4 at ss_cold_rhigh and 46.4 at ss_rlo_hot (design document, Op-amp layout)")
def test_extracted_follower_margin_holds_its_target(margins):
    low = {name: margin for name, margin in margins.items() if margin < MARGIN_DEG}
    assert not low, f"under {MARGIN_DEG} deg: {low}"
