import pytest

from conftest import bench_runner, run_bench

FIGURES = ("nfet_ratio_err_pct", "pfet_ratio_err_pct")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return bench_runner("mirror", FIGURES, tmp_path_factory)


# The nfet cases have the larger error on the wide side, the pfet cases on the
# narrow side, so a bench that drops the absolute value misses one of them.
@pytest.mark.parametrize("case", ["mirror_wide_a_narrow_c", "mirror_narrow_a_wide_c"])
def test_larger_of_two_errors_in_either_order(case, figures):
    found = figures(case)
    for figure in FIGURES:
        assert found[figure] == pytest.approx(2.0, rel=1e-4)


def test_error_just_past_the_limit(figures):
    found = figures("mirror_past_limit")
    for figure in FIGURES:
        assert found[figure] == pytest.approx(1.01, rel=1e-4)
        assert found[figure] > 1


def test_error_just_under_the_limit(figures):
    found = figures("mirror_under_limit")
    for figure in FIGURES:
        assert found[figure] == pytest.approx(0.99, rel=1e-4)
        assert found[figure] < 1


def test_finger_count_against_hand_calculation(figures):
    # identical fingers at equal drain voltages carry equal currents, so a
    # seventeenth finger on C (16 drawn) is 1/16 over and a missing one on B (8 drawn) 1/8 under
    found = figures("mirror_one_finger")
    assert found["nfet_ratio_err_pct"] == pytest.approx(100 / 16, rel=1e-6)
    assert found["pfet_ratio_err_pct"] == pytest.approx(100 / 8, rel=1e-6)


@pytest.mark.parametrize("case", ["mirror_wrong_ports.spice", "mirror_pfet_wrong_ports.spice"])
def test_cell_that_does_not_fit_prints_nothing(case, tmp_path):
    assert run_bench("mirror", case, tmp_path) == {}
