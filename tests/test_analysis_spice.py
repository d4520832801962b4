from pathlib import Path

import pytest

from kiebit.analysis import spice

CASES = Path(__file__).parent / "cases" / "spice"


def test_reads_a_figure(tmp_path):
    assert spice.run((CASES / "garbled.sp").read_text(), tmp_path, ["good"]) == {"good": 1.5}


@pytest.mark.parametrize("name, message", [("absent", "printed no absent"), ("garbled", "not a number"),
                                           ("twice", "2 times"), ("endless", "not finite")])
def test_refuses_a_bad_figure(name, message, tmp_path):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run((CASES / "garbled.sp").read_text(), tmp_path, ["good", name])


def test_refuses_a_failed_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited"):
        spice.run((CASES / "broken.sp").read_text(), tmp_path, ["good"])


def test_refuses_a_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run((CASES / "garbled.sp").read_text(), tmp_path, ["good"])


def test_refuses_a_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.library()
