import pytest

from conftest import bench_runner, run_bench


@pytest.fixture(scope="module")
def figure(tmp_path_factory):
    run = bench_runner("resarray", ["ratio_err_pct"], tmp_path_factory)
    return lambda case: run(case)["ratio_err_pct"]


# B high reads the ratio over the drawn one, A high reads it under, so a bench
# that drops the absolute value or swaps the groups misses one of them
@pytest.mark.parametrize("case, expected", [
    ("resarray_b_past_limit", 0.51),
    ("resarray_a_past_limit", (1 - 1 / 1.0051) * 100),
])
def test_error_just_past_the_limit(case, expected, figure):
    found = figure(case)
    assert found == pytest.approx(expected, rel=1e-4)
    assert found > 0.5


@pytest.mark.parametrize("case, expected", [
    ("resarray_b_under_limit", 0.49),
    ("resarray_a_under_limit", (1 - 1 / 1.0049) * 100),
])
def test_error_just_under_the_limit(case, expected, figure):
    found = figure(case)
    assert found == pytest.approx(expected, rel=1e-4)
    assert found < 0.5


def test_longer_units_against_hand_calculation(figure):
    # 325 Ohm a square over (l + 0.247)/w squares, plus 345.8/(w + 0.156) Ohm of
    # head, at w 1.41: 0.2 um more on every B unit is 46.10 Ohm on 3527.7 Ohm
    unit = 325 * (14.1 + 0.247) / 1.41 + 345.8 / (1.41 + 0.156)
    expected = 325 * 0.2 / 1.41 / unit * 100
    assert expected == pytest.approx(1.307, abs=1e-3)
    assert figure("resarray_longer_b") == pytest.approx(expected, rel=2e-3)


def test_cell_that_does_not_fit_prints_nothing(tmp_path):
    assert run_bench("resarray", "resarray_wrong_ports.spice", tmp_path) == {}
