import math

import pytest

from conftest import bench_runner, run_bench

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def hand_dvbe_mv(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE * math.log(8) * 1000


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return bench_runner("pnp", ["dvbe_mv", "dvbe_ratio"], tmp_path_factory)


# diodes whose emission coefficient is the ratio that the bench must read
@pytest.mark.parametrize("case, expected, inside", [
    ("pnp_n0p969", 0.969, False),
    ("pnp_n0p971", 0.971, True),
    ("pnp_n1p029", 1.029, True),
    ("pnp_n1p031", 1.031, False),
])
def test_ratio_either_side_of_each_bound(figures, case, expected, inside):
    found = figures(case)["dvbe_ratio"]
    assert found == pytest.approx(expected, abs=2e-5)
    assert (0.97 <= found <= 1.03) == inside


@pytest.mark.parametrize("temp", [27, 85])
def test_temperature_is_read_from_the_run(figures, temp):
    # (kT/q) ln 8 is 53.79 mV at 27 C and 64.18 mV at 85 C; a deck that took a
    # fixed 300 K would read a ratio of 1.19 at 85 C
    assert hand_dvbe_mv(27) == pytest.approx(53.785, abs=1e-3)
    assert hand_dvbe_mv(85) == pytest.approx(64.178, abs=1e-3)
    found = figures("pnp_ideal", temp)
    assert found["dvbe_mv"] == pytest.approx(hand_dvbe_mv(temp), rel=2e-5)
    assert found["dvbe_ratio"] == pytest.approx(1, abs=2e-5)


# kit units: the eight drawn as seven or nine read outside the row, eight inside
@pytest.mark.parametrize("units, inside", [(7, False), (8, True), (9, False)])
def test_kit_units(figures, units, inside):
    found = figures(f"pnp_kit_{units}")["dvbe_ratio"]
    # the kit's unit reads about 1.2 % over the ideal ratio ln(units)/ln 8
    assert found / (math.log(units) / math.log(8)) == pytest.approx(1.012, abs=0.006)
    assert (0.97 <= found <= 1.03) == inside


def test_cell_that_does_not_fit_prints_nothing(tmp_path):
    assert run_bench("pnp", "pnp_wrong_ports.spice", tmp_path) == {}
