import pytest

from conftest import run_bench

FIGURES = {"cc": "cc_offset_uv", "id": "id_offset_uv"}


@pytest.fixture(scope="module")
def one_ohm(tmp_path_factory):
    """Figures of the four cases with 1 Ohm in one half of one pair."""
    runs = {}
    for pair, prefix in (("cc", "pair_ohm"), ("id", "pair_id_ohm")):
        for side in "ab":
            folder = tmp_path_factory.mktemp(f"{pair}_{side}")
            runs[pair, side] = run_bench("pair", f"{prefix}_{side}.spice", folder)
    return runs


# 1 Ohm in one half's source moves its gate by I * R * (1 + gmb / (gm + gds)),
# 20 uV times about 1.23 at tt; a factor of 2 or a lost sign falls outside.
@pytest.mark.parametrize("pair", ["cc", "id"])
@pytest.mark.parametrize("side", ["a", "b"])
def test_one_ohm_in_either_half(pair, side, one_ohm):
    figures = one_ohm[pair, side]
    assert set(figures) == set(FIGURES.values())
    assert 20.0 * 1.1 < figures[FIGURES[pair]] < 20.0 * 1.4


@pytest.mark.parametrize("pair", ["cc", "id"])
def test_other_pair_stays_at_zero(pair, one_ohm):
    # each case leaves the other pair as drawn, so a figure read from the wrong pair shows
    other = FIGURES["id" if pair == "cc" else "cc"]
    for side in "ab":
        assert one_ohm[pair, side][other] < 1e-3


@pytest.mark.parametrize("pair", ["cc", "id"])
def test_halves_in_both_orders_agree(pair, one_ohm):
    figure = FIGURES[pair]
    assert one_ohm[pair, "a"][figure] == pytest.approx(one_ohm[pair, "b"][figure], rel=1e-3)


@pytest.mark.parametrize("case", ["pair_wrong_ports.spice", "pair_id_wrong_ports.spice"])
def test_cell_that_does_not_fit_prints_nothing(case, tmp_path):
    assert run_bench("pair", case, tmp_path) == {}
