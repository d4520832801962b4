import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from kiebit.measure import MeasureError
from kiebit.montecarlo import main, spread

MONTECARLO = CASES / "montecarlo"
VALUE = re.compile(r"^vos_mv = .*$", re.M)
STATISTICS = ("samples", "mean_mv", "sigma_mv", "three_sigma_mv", "low_mv", "high_mv", "worst_mv")
VALUES = [0.31, -0.42, 0.05, 1.2, -0.77]


# statistics

def test_spread_of_a_small_set():
    found = spread([1, 2, 3, 4, 10])
    # mean 4, squares about it 9 + 4 + 1 + 0 + 36 = 50 over 4
    assert found.count == 5
    assert found.mean == pytest.approx(4.0)
    assert found.sigma == pytest.approx(3.5355339)
    assert found.three_sigma == pytest.approx(10.6066017)
    assert found.low == pytest.approx(-6.6066017)
    assert found.high == pytest.approx(14.6066017)


@pytest.mark.parametrize("values, side", [([1, 2, 3, 4, 10], "high"), ([-1, -2, -3, -4, -10], "low"),
                                          ([-0.3, 0.1, -0.2], "low"), ([0.3, -0.1, 0.2], "high")])
def test_worst_is_the_farther_side(values, side):
    found = spread(values)
    assert found.worst == pytest.approx(abs(getattr(found, side)))
    assert found.worst > abs(getattr(found, "low" if side == "high" else "high"))


def test_normal_sample_reads_back():
    values = np.random.default_rng(1).normal(0.2, 0.5, 300)
    found = spread(values)
    # three standard errors: 0.5 / sqrt(300) for the mean, 0.5 / sqrt(2 * 299) for sigma
    assert found.mean == pytest.approx(0.2, abs=3 * 0.5 / math.sqrt(300))
    assert found.sigma == pytest.approx(0.5, abs=3 * 0.5 / math.sqrt(598))


@pytest.mark.parametrize("values", [[0.4], [0.1, math.nan, 0.3]])
def test_too_few_or_not_finite_fails(values):
    with pytest.raises(MeasureError):
        spread(values)


# sample folders as signoff sim leaves them

def write_run(folder, values, corner="tt"):
    log = (MONTECARLO / "run.log").read_text()
    for number, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(VALUE.sub(f"vos_mv = {value:.9e}", log))


def run(tmp_path, samples=len(VALUES)):
    out = tmp_path / "mc"
    code = main([str(tmp_path / "run"), "--samples", str(samples), "--out", str(out)])
    return code, out


def test_good_run(tmp_path, capsys):
    write_run(tmp_path / "run", VALUES)
    code, out = run(tmp_path)
    assert code == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(STATISTICS)
    found = spread(VALUES)
    assert int(printed["samples"]) == 5
    assert float(printed["mean_mv"]) == pytest.approx(found.mean, rel=1e-5)
    assert float(printed["sigma_mv"]) == pytest.approx(found.sigma, rel=1e-5)
    assert float(printed["worst_mv"]) == pytest.approx(found.worst, rel=1e-5)
    assert (out / "offset_hist.png").stat().st_size > 1000
    assert (out / "offset_values.csv").read_text().splitlines()[1] == "1,0.31"


def sample_log(folder, number):
    return folder / f"tt_sample_{number}" / "run.log"


def drop_sample(folder):
    shutil.rmtree(folder / "tt_sample_3")


def twice(folder):
    with sample_log(folder, 2).open("a") as file:
        file.write("vos_mv = 1.000000000e-01\n")


def garbled(folder):
    path = sample_log(folder, 4)
    path.write_text(path.read_text().replace("vos_mv = 1.2", "vos_mv = 1.2x"))


def aborted(folder):
    shutil.copy(MONTECARLO / "aborted.log", sample_log(folder, 5))


def no_value(folder):
    path = sample_log(folder, 1)
    path.write_text(VALUE.sub("", path.read_text()))


def no_log(folder):
    sample_log(folder, 1).unlink()


def other_corner(folder):
    write_run(folder, [0.2], corner="ss")


@pytest.mark.parametrize("spoil", [drop_sample, twice, garbled, aborted, no_value, no_log, other_corner])
def test_spoilt_run_fails(tmp_path, capsys, spoil):
    write_run(tmp_path / "run", VALUES)
    spoil(tmp_path / "run")
    code, out = run(tmp_path)
    printed = capsys.readouterr()
    assert code == 1
    assert printed.out == ""
    assert printed.err.startswith("montecarlo: ")
    assert not (out / "offset_hist.png").exists()


@pytest.mark.parametrize("written, asked", [(5, 6), (6, 5), (0, 5)])
def test_other_count_than_asked_fails(tmp_path, capsys, written, asked):
    write_run(tmp_path / "run", (VALUES * 2)[:written])
    (tmp_path / "run").mkdir(exist_ok=True)
    code, _ = run(tmp_path, asked)
    assert code == 1
    assert capsys.readouterr().out == ""


def test_missing_folder_fails(tmp_path, capsys):
    code, _ = run(tmp_path)
    assert code == 1
    assert capsys.readouterr().out == ""
