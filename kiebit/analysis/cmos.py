"""CMOS forms of the front end: stage gains, loop gain and the input pair's noise."""

import math

import sympy as sp

BOLTZMANN = 1.380649e-23

gm1, gmL, eta, vin = sp.symbols("g_m1 g_mL eta v_in", positive=True)
K1, KL, I1, IL, Ibleed = sp.symbols("K_1 K_L I_1 I_L I_bleed", positive=True)
gm, RL, Rdeg, vg, vs, i = sp.symbols("g_m R_L R_deg v_g v_s i")
A2, x, gm_id = sp.symbols("A_2 x gm_over_id", positive=True)
ratio, loop = sp.symbols("R2_over_R1 T")


def input_stage_gain():
    """A1 of the diode-loaded pair from its half circuit, in small signal.

    Each output node sees the pair's signal current and the load's gm + gmb,
    the load's source being the output and its bulk vss. Output conductances
    of the pair, load and bleed are left out.
    """
    out = sp.Symbol("v_out")
    half = sp.solve(sp.Eq(gm1 * vin / 2 + out * gmL * (1 + eta), 0), out)[0]
    return sp.simplify(-2 * half / vin)


def input_stage_square_law():
    """A1 with gm = sqrt(2 K I) for pair and loads, and the bleed taken from the load."""
    gain = input_stage_gain().subs({gm1: sp.sqrt(2 * K1 * I1), gmL: sp.sqrt(2 * KL * IL)})
    return sp.simplify(gain.subs(IL, I1 - Ibleed))


def input_stage_inversion():
    """A1 with gm = (gm/ID) I for each device, for any level of inversion."""
    pair, load = sp.symbols("gm_id_1 gm_id_L", positive=True)
    return input_stage_gain().subs({gm1: pair * I1, gmL: load * (I1 - Ibleed)})


def degenerated_gain():
    """Differential gain of a pair with Rdeg between its sources and RL on each drain.

    The half circuit puts Rdeg/2 in each source. The bulk stays on vss, so the
    source's motion also acts through gmb = eta gm.
    """
    current = sp.solve(sp.Eq(i, gm * (vg - vs) - eta * gm * vs), i)[0]
    drain = sp.solve(sp.Eq(i, current.subs(vs, i * Rdeg / 2)), i)[0]
    return sp.simplify(drain * RL / vg)


def degenerated_drop():
    """ID * RL that the degenerated stage needs for gain A2 at gm Rdeg/2 = x."""
    load = sp.solve(sp.Eq(degenerated_gain().subs(Rdeg, 2 * x / gm), A2), RL)[0]
    return sp.simplify((load * gm / gm_id))


def non_inverting_gain():
    """G2 of each op-amp loop: an amplifier of gain A with feedback R1/(R1 + R2).

    Written as the ideal gain times T/(1 + T), with T = A R1/(R1 + R2).
    """
    amplifier = sp.Symbol("A")
    feedback = 1 / (1 + ratio)
    closed = amplifier / (1 + amplifier * feedback)
    return sp.simplify(closed.subs(amplifier, loop / feedback))


def loop_factor(magnitude, degrees):
    """|T/(1 + T)| for a loop gain of the given magnitude and phase."""
    value = magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))
    return abs(value / (1 + value))


def pair_noise(temperature, gamma, transconductance):
    """Input noise density (V/rtHz) of the pair alone at the differential input.

    Each side adds 4kT gamma / gm at its own gate, and the differential input is
    the difference of the two gates, so the two powers add.
    """
    return math.sqrt(2 * 4 * BOLTZMANN * temperature * gamma / transconductance)


def stage_noise(temperature, gamma, transconductance, gain, body):
    """Input noise density of the pair with its diode loads.

    A load's channel noise reaches the output as the pair's would, scaled by
    gmL/gm1 = 1/(A1 (1 + eta)), with the same gamma for both.
    """
    share = 1 / (gain * (1 + body))
    return pair_noise(temperature, gamma, transconductance) * math.sqrt(1 + share)


def branch_current(budget, temperature, gamma, gm_over_id, gain, body):
    """Current in each side of the pair at which the stage meets its noise budget.

    The pair's gm/ID is held, so the width scales with the current.
    """
    share = 1 / (gain * (1 + body))
    return 2 * 4 * BOLTZMANN * temperature * gamma * (1 + share) / (budget**2 * gm_over_id)
