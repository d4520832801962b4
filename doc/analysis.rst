Hand analysis of the front end
==============================

The hand analysis lives in ``kiebit.analysis`` and is written in sympy, so each
figure is derived from its equation and the tests hold the result. It starts
from the bipolar LNA of "Radiation-hardened mixed ASICs design for space
observatories" (Chapter 11, "Low-Noise Amplifier") and then gives the CMOS
forms that this front end is sized with. The design's own figures are in
``blocks/lna/lna.toml``, read by ``kiebit.blocks``.

The thesis's figures
--------------------

``kiebit.analysis.thesis`` rebuilds each equation from the definitions around
it, because the text of several equations was garbled in extraction. The
figures below are computed at 300 K with the thesis's values (nD = 4,
beta = 200, Rs = 200 Ohm), and ``tests/test_analysis_thesis.py`` holds each one.

========================================  =============  ==============
figure (section of Chapter 11)            thesis         computed
========================================  =============  ==============
diode-load gain, eq. 11.5                 nD             nD, so 4
noise-optimal current, eq. 11.14          about 4.1 mA   4.09 mA
  the same at beta = 70 and 380           2.4, 5.6 mA    2.42, 5.63 mA
h11 at 4.1 mA                             about 1262     1261 Ohm
drift bound at 350 ppm/K, eq. 11.17       about 7 mA     7.00 mA
output-stage root, eq. 11.22              about 9.6 mA   9.53 mA
middle stage, 21 x 260 Ohm over 130 Ohm   43             43
========================================  =============  ==============

Three equations had to be reconstructed:

- Eq. 11.14 has lost its square root in the text. Setting the two terms of
  eq. 11.13 equal gives Ic = 2kT/(q Rs) * sqrt(beta (1 + 1/nD)), which matches
  all three of the thesis's currents.
- Eq. 11.17 divides dGainT/dT by GainA and gets X/(T + X)^2 with
  X = Rs q Ic/(2 beta k). That is the form behind the 7 mA. Divided by GainT
  itself the drift is X/(T (T + X)), and the bound becomes 6.07 mA.
- Eq. 11.22 is missing from the text. It is rebuilt from eq. 11.21 with
  RL = 100 Ohm, Ro = 50 Ohm, kT/q = 26 mV and a ratio of exactly 0.99, which
  gives 2e7 Ic^3 + 5200 Ic^2 - 500 Ic - 13 = 0 (Ic in A). Its one positive root
  is 9.53 mA, 0.8 % under the thesis's figure. A thermal voltage near 27 mV
  would give 9.6 mA.

CMOS forms
----------

``kiebit.analysis.cmos`` derives each form from a half circuit, and
``tests/test_analysis_cmos.py`` checks the forms and the architecture's numbers.

The input stage's gain is gm1/(gmL (1 + eta)), where eta = gmb/gm of the loads,
whose sources are the outputs. In square law, with IL = I1 - Ibleed, this is

    A1 = sqrt(K1 I1 / (KL IL)) / (1 + eta)

The square-law form holds only while the pair and its loads are both in strong
inversion. At the planned sizing (80 fingers of 10/1 a side at 1 mA, so
1.25 uA a square and gm/ID of 16.7 against 8.8 for the loads) it gives 4.29
against 3.24 from ngspice at tt, so the design uses the gm/ID form
A1 = (gm/ID)1 I1 / ((gm/ID)L IL (1 + eta)) with gm/ID from device runs.

The degenerated stage has a gain of RL/((1 + eta) Rdeg/2 + 1/gm). The bulk of
an nfet stays on vss, so the body effect enters through the moving sources.
For gm Rdeg/2 = 4 the drop across RL is A2 (1 + 4 (1 + eta))/(gm/ID), which is
A2 * 5/(gm/ID) without body effect and 2.5 V for A2 = 6 and gm/ID = 12. That
drop does not fit in 1.8 V, which is why the second stage uses op-amp loops.

Each op-amp loop gives G2 = (1 + R2/R1) T/(1 + T). For |T| of 20, 30 and 40 at
-80 degrees, |T/(1 + T)| is 0.990, 0.994 and 0.995, against 0.952 for a real T
of 20.

The pair's input noise at the differential input is 2 * 4kT gamma/gm, because
the input is the difference of the two gates and their noise powers add. The
loads add a share 1/(A1 (1 + eta)) of that. The kit's nfet_01v8_lvt model
gives a gamma well above the long-channel 2/3: 1.65 at tt and 27 C, from the
device survey's 1.28 nV/rtHz at 10 MHz for 800/1 at 1 mA and the device's gm of
16.7 mS, and 1.8 at ss and 85 C from a .noise run of the pair (2.19 nV/rtHz,
gm/ID of 14.9). With those, the branch current that meets the stage's 2.3
nV/rtHz at 85 C, loads included and bleeds left out, is 1.16 mA a side at the
pair's gm/ID of 14.9. At 1 mA the same estimate is 2.47 nV/rtHz.

Comparisons with ngspice
------------------------

``tests/test_analysis_sim.py`` builds each deck in a temporary folder from the
pair template and the kit's devices, runs ngspice on one thread at tt and
27 C, and requires the simulated figure within 10 % of the hand figure. The
deck drives the input from one differential source.

=========================  ==========  =========  ======================================
comparison                 hand        ngspice    test
=========================  ==========  =========  ======================================
A1, lvt pair 10 x 10/1,    2.856       2.765      ``test_input_stage_gain``
loads 2 x 10/1, 1 mA,
half of it bled
degenerated stage, RL 4k,  1.648       1.602      ``test_degenerated_stage_gain``
Rdeg 3k, 200 uA a side
pair input noise, 80 x     1.812       1.828      ``test_pair_noise``,
10/1 at 1 mA, 10 MHz       nV/rtHz     nV/rtHz    ``test_pair_noise_fails_on_a_drive_of_plus_and_minus_one``
=========================  ==========  =========  ======================================

The A1 point puts the pair at 10 uA a square and the loads at 25 uA a square,
so both are in strong inversion. eta (0.104) is read from the load's
operating point. The degenerated stage's gm (1.40 mS) and gmb are read from
its operating point as well; without gmb the hand figure would be 13 % high.

The noise deck holds the pair's drains at vdd and senses their difference with
a noiseless controlled source, so only the pair contributes. It is read at
10 MHz to keep the 1/f terms out (1.838 nV/rtHz at 1 MHz). The "hand" figure
takes gm from the operating point and gamma (1.65) from the block spec file,
and that gamma was itself fitted to the device survey's .noise run of an 800/1
nfet_01v8_lvt at 1 mA, which is the same device at the same current. This row
is therefore a comparison with a second simulation, not with a hand
calculation. What it does test is the factor of 2 between one gate's noise and
the differential input's. A second run of the same deck, driven +1 on inp and
-1 on inn from two controlled sources as the survey was in design review R2,
reads 0.914 nV/rtHz, half of 1.828, and the 10 % comparison refuses it.
