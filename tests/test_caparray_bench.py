import pytest

from conftest import bench_runner, run_bench

# Area capacitance and edge growth of cap_mim_m3_1 at tt in the kit's model:
# C = 2 fF/um2 * (w + 0.15 um) * (l + 0.15 um)
AREA_FF = 2.0
GROWTH_UM = 0.15


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    run = bench_runner("caparray", ["ratio_err_pct"], tmp_path_factory)
    return lambda case: run(case)["ratio_err_pct"]


@pytest.mark.parametrize("case", ["caparray_a_over", "caparray_a_under"])
def test_error_of_either_sign_past_the_limit(case, figures):
    assert figures(case) == pytest.approx(2.01, rel=1e-4)
    assert figures(case) > 2


def test_error_just_under_the_limit(figures):
    assert figures("caparray_under_limit") == pytest.approx(1.99, rel=1e-4)
    assert figures("caparray_under_limit") < 2


def test_wiring_to_the_dummies_counts(figures):
    assert figures("caparray_b_to_sub") == pytest.approx((1 - 1 / 1.01) * 100, rel=1e-4)


def test_plate_areas_against_hand_calculation(figures):
    # A units of 10 x 10 um, B units of 10 x 10.5 um
    unit_a = AREA_FF * (10 + GROWTH_UM) * (10 + GROWTH_UM)
    unit_b = AREA_FF * (10 + GROWTH_UM) * (10.5 + GROWTH_UM)
    expected = abs((4 * unit_a) / (12 * unit_b) / (4 / 12) - 1) * 100
    assert expected == pytest.approx(4.6948, abs=1e-4)
    assert figures("caparray_b_longer") == pytest.approx(expected, rel=1e-4)


def test_cell_that_does_not_fit_prints_nothing(tmp_path):
    assert run_bench("caparray", "caparray_wrong_ports.spice", tmp_path) == {}
