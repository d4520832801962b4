import pytest
import sympy as sp

from kiebit.analysis import cmos


def test_input_stage_square_law_form():
    expected = sp.sqrt(cmos.K1 * cmos.I1 / (cmos.KL * cmos.IL)) / (1 + cmos.eta)
    gain = cmos.input_stage_square_law().subs(cmos.Ibleed, cmos.I1 - cmos.IL)
    assert sp.simplify(gain - expected) == 0


def test_input_stage_without_bleed_or_body_is_the_width_ratio():
    gain = cmos.input_stage_square_law().subs({cmos.Ibleed: 0, cmos.eta: 0, cmos.K1: 9, cmos.KL: 1})
    assert gain == 3


def test_bleed_raises_the_gain():
    values = {cmos.K1: 80, cmos.KL: 7, cmos.I1: 1e-3, cmos.eta: 0.1}
    without = float(cmos.input_stage_square_law().subs({**values, cmos.Ibleed: 0}))
    half = float(cmos.input_stage_square_law().subs({**values, cmos.Ibleed: 0.5e-3}))
    assert half == pytest.approx(without * 2**0.5)


def test_inversion_form_is_the_square_law_at_equal_density():
    # gm/ID = sqrt(2K/I) in square law
    values = {cmos.K1: 5, cmos.KL: 1, cmos.I1: 1, cmos.Ibleed: 0.5, cmos.eta: 0.1}
    pair, load = sp.symbols("gm_id_1 gm_id_L", positive=True)
    inversion = cmos.input_stage_inversion().subs({pair: sp.sqrt(2 * 5 / 1), load: sp.sqrt(2 * 1 / 0.5)})
    assert float(inversion.subs(values)) == pytest.approx(float(cmos.input_stage_square_law().subs(values)))


def test_degenerated_gain_form():
    expected = cmos.RL / ((1 + cmos.eta) * cmos.Rdeg / 2 + 1 / cmos.gm)
    assert sp.simplify(cmos.degenerated_gain() - expected) == 0


def test_degenerated_drop_for_the_architecture_point():
    drop = cmos.degenerated_drop().subs({cmos.eta: 0, cmos.x: 4, cmos.A2: 6, cmos.gm_id: 12})
    assert drop == sp.Rational(5, 2)
    assert sp.simplify(cmos.degenerated_drop().subs({cmos.eta: 0, cmos.x: 4}) - 5 * cmos.A2 / cmos.gm_id) == 0


def test_body_effect_adds_to_the_drop():
    drop = cmos.degenerated_drop().subs({cmos.x: 4, cmos.A2: 6, cmos.gm_id: 12})
    assert float(drop.subs(cmos.eta, 0.15)) > float(drop.subs(cmos.eta, 0))


def test_non_inverting_gain_form():
    expected = (1 + cmos.ratio) * cmos.loop / (1 + cmos.loop)
    assert sp.simplify(cmos.non_inverting_gain() - expected) == 0


@pytest.mark.parametrize("magnitude", [20, 30, 40])
def test_loop_factor_with_phase(magnitude):
    assert cmos.loop_factor(magnitude, -80) == pytest.approx(0.99, abs=0.006)


def test_loop_factor_of_a_real_loop_gain_is_lower():
    assert cmos.loop_factor(20, 0) == pytest.approx(20 / 21)
    assert cmos.loop_factor(20, 0) < 0.96 < cmos.loop_factor(20, -80)


def test_pair_noise_adds_both_sides():
    one_side = (4 * cmos.BOLTZMANN * 300 * 1.0 / 0.01) ** 0.5
    assert cmos.pair_noise(300, 1.0, 0.01) == pytest.approx(one_side * 2**0.5)


def test_pair_noise_scales():
    assert cmos.pair_noise(300, 1.0, 0.04) == pytest.approx(cmos.pair_noise(300, 1.0, 0.01) / 2)
    assert cmos.pair_noise(300, 4.0, 0.01) == pytest.approx(cmos.pair_noise(300, 1.0, 0.01) * 2)


def test_branch_current_meets_its_own_budget():
    current = cmos.branch_current(2.3e-9, 358.15, 1.8, 14.9, 3.2, 0.11)
    noise = cmos.stage_noise(358.15, 1.8, 14.9 * current, 3.2, 0.11)
    assert noise == pytest.approx(2.3e-9)


def test_branch_current_of_the_design():
    assert cmos.branch_current(2.3e-9, 358.15, 1.8, 14.9, 3.2, 0.11) == pytest.approx(1.16e-3, rel=0.01)
