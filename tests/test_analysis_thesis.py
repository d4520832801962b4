import pytest
import sympy as sp

from kiebit.analysis.thesis import (BOLTZMANN, CHARGE, Ic, PHYSICS, Rs, T, beta, diode_load_gain, drift_bound,
                                    input_resistance, middle_stage_gain, nD, optimal_current, output_stage_cubic)

THESIS = {T: 300, beta: 200, Rs: 200, nD: 4}


def test_diode_load_gain_is_the_diode_count():
    assert diode_load_gain() == nD
    assert diode_load_gain().subs(nD, 4) == 4


def test_noise_optimal_current():
    current = float(optimal_current().subs(PHYSICS).subs(THESIS))
    assert current == pytest.approx(4.1e-3, rel=0.01)


@pytest.mark.parametrize("gain, expected", [(70, 2.4e-3), (380, 5.6e-3)])
def test_noise_optimal_current_at_the_ends_of_beta(gain, expected):
    current = float(optimal_current().subs(PHYSICS).subs({**THESIS, beta: gain}))
    assert current == pytest.approx(expected, rel=0.01)


def test_input_resistance_at_the_rounded_current():
    # the thesis takes h11 at its rounded 4.1 mA
    h11 = float(input_resistance().subs(PHYSICS).subs({**THESIS, Ic: sp.Rational(41, 10000)}))
    assert h11 == pytest.approx(1262, rel=2e-3)


def test_drift_bound():
    assert drift_bound(350e-6, {T: 300, beta: 200, Rs: 200}) == pytest.approx(7e-3, rel=0.01)


def test_drift_bound_exact_form_is_lower():
    exact = drift_bound(350e-6, {T: 300, beta: 200, Rs: 200}, exact=True)
    assert exact == pytest.approx(6.07e-3, rel=0.01)


def test_drift_bound_falls_with_a_tighter_drift():
    assert drift_bound(300e-6, {T: 300, beta: 200, Rs: 200}) < drift_bound(350e-6, {T: 300, beta: 200, Rs: 200})


def test_drift_that_no_current_reaches_is_refused():
    # X/(T + X)^2 peaks at 1/(4T), so 1e-3/K at 300 K has no root
    with pytest.raises(ArithmeticError):
        drift_bound(1e-3, {T: 300, beta: 200, Rs: 200})


def test_output_stage_cubic_has_one_positive_root():
    polynomial, roots = output_stage_cubic()
    assert polynomial.degree() == 3
    assert len(roots) == 1
    # the equation as written gives 9.53 mA, and the thesis quotes about 9.6 mA
    assert roots[0] == pytest.approx(9.6e-3, rel=0.01)
    assert roots[0] > 5e-3


def test_middle_stage_gain():
    assert middle_stage_gain(21, 260, 260) == 43


def test_physical_constants():
    assert float(BOLTZMANN * 300 / CHARGE) == pytest.approx(0.025852, rel=1e-4)
