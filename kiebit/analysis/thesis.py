"""The thesis's own figures for its bipolar LNA, derived from its equations."""

import sympy as sp

k, q = sp.symbols("k_B q", positive=True)
T, beta, Rs, Ic, Id, nD = sp.symbols("T beta R_s I_C I_D n_D", positive=True)

BOLTZMANN = sp.Rational(1380649, 10**29)
CHARGE = sp.Rational(1602176634, 10**28)
PHYSICS = {k: BOLTZMANN, q: CHARGE}


def diode_load_gain():
    """|gain| of eq. 11.5: gm * rd * nD with equal collector and diode currents."""
    gm = q * Ic / (k * T)
    rd = k * T / (q * Id)
    return sp.simplify((gm * rd * nD).subs(Id, Ic))


def noise_terms():
    """The current-noise and voltage-noise terms of eq. 11.13, built from eq. 11.12.

    The base-resistance terms are dropped and h11 is taken much larger than Rs/2,
    which is the simplification the thesis makes between the two equations.
    """
    gm = q * Ic / (k * T)
    rd = k * T / (q * Ic)
    current = 2 * q * (Ic / beta) * (Rs / 2) ** 2
    voltage = 2 * q * Ic / gm**2 + 2 * q * Ic * rd**2 * nD / diode_load_gain() ** 2
    return current, sp.simplify(voltage)


def optimal_current():
    """Collector current of eq. 11.14, where the two terms of eq. 11.13 are equal.

    The extracted text of eq. 11.14 has lost its square root; solving eq. 11.13
    gives 2kT/(q Rs) * sqrt(beta * (1 + 1/nD)), which matches the thesis's 4.1 mA
    and its 2.4 mA and 5.6 mA for beta of 70 and 380.
    """
    current, voltage = noise_terms()
    roots = [root for root in sp.solve(sp.Eq(current, voltage), Ic) if root.is_positive]
    if len(roots) != 1:
        raise ArithmeticError(f"eq. 11.13 gives {len(roots)} positive currents")
    return sp.simplify(roots[0])


def input_resistance():
    """h11 = beta kT / (q Ic)."""
    return beta * k * T / (q * Ic)


def divider_drift():
    """Relative gain drift of the input divider h11 / (h11 + Rs/2), two ways.

    Returns (thesis, exact). Eq. 11.17 divides dGainT/dT by GainA and gets
    X/(T + X)^2; divided by GainT itself it is X/(T (T + X)). The thesis's 7 mA
    comes from its own form, and the exact form gives about 6.1 mA.
    """
    gain_a = sp.Symbol("Gain_A", positive=True)
    gain_t = gain_a * input_resistance() / (input_resistance() + Rs / 2)
    slope = sp.diff(gain_t, T)
    return sp.simplify(slope / gain_a), sp.simplify(slope / gain_t)


def drift_bound(drift, values, exact=False):
    """Largest collector current whose divider drift stays at the given figure (1/K).

    The drift rises with Ic while X is below T, so the smaller root is the bound.
    """
    thesis, true = divider_drift()
    form = (true if exact else thesis).subs(PHYSICS).subs(values)
    polynomial = sp.Poly(sp.numer(sp.together(form - sp.Rational(str(drift)))), Ic)
    roots = _positive_roots(polynomial)
    if not roots:
        raise ArithmeticError(f"no collector current gives a drift of {drift}/K")
    return roots[0]


def output_stage_cubic(load=100, matching=50, thermal_voltage=sp.Rational(26, 1000),
                       swing=sp.Rational(5, 1000), linearity=sp.Rational(99, 100)):
    """Polynomial in Ic of eqs. 11.21 and 11.22, with its positive real roots.

    Eq. 11.22 did not survive the text extraction. It is rebuilt from eq. 11.21
    with RL = 100 Ohm, Ro = 50 Ohm and kT/q = 26 mV, the ratio set equal to 0.99.
    """
    series = load + 2 * matching
    still = series + 2 * thermal_voltage / Ic
    driven = series + thermal_voltage / (Ic - swing) + thermal_voltage / (Ic + swing)
    polynomial = sp.Poly(sp.numer(sp.together(still - linearity * driven)), Ic)
    return polynomial, _positive_roots(polynomial)


def _positive_roots(polynomial):
    return sorted(float(root) for root in sp.real_roots(polynomial) if root > 0)


def middle_stage_gain(units, unit, degeneration):
    """1 + R2/R1 of the non-inverting in-amp stage, R2 of series units and 2R1 one resistor."""
    return 1 + units * unit / (degeneration / 2)
