Front end (lna)
===============

The front end amplifies a differential input by 20 in two stages. Stage 1 is a
diode-loaded nfet_01v8_lvt pair, coupled through 10 pF capacitors to the
in-amp stage, which takes the rest of the gain as a ratio of res_high_po
resistors. The in-amp stage and its op-amp are built and studied so far.
Stage 1, the coupling and the bias come next, and then the whole block goes
through sign-off. The plan's figures are in ``blocks/lna/lna.toml``, and the
hand analysis is in "Hand analysis of the front end".

Every device below sits inside one of the project's primitives. The parameter
sets are in ``blocks/lna/opamp`` and ``blocks/lna/inamp``, and
``make netlists`` renders them with ``templates/opamp.spice.j2`` and
``templates/inamp.spice.j2`` into ``build/netlist/lna_opamp.spice`` and
``build/netlist/lna_inamp.spice``. Each of those files stands alone, and
``kiebit.schematic`` refuses to write one that holds an element outside a
primitive, an ideal element or an ``m=`` on a subcircuit of our own.

In-amp stage
------------

Two op-amps run as non-inverting amplifiers. The network R2, 2R1, R2 runs
from outp to outn, and each op-amp's inverting input sits on its own R1/R2
junction. A differential signal sees a gain of 1 + R2/R1. A common-mode
signal drives no current through 2R1, so each op-amp is a follower for it and
the output common mode is vcm2.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - op-amp non-inverting inputs, fed through Cc and biased from vcm2 through Rb
   * - outp, outn
     - out
     - stage outputs, 1 pF each in the block
   * - vcm2
     - in/out
     - takes the replica's current (60 uA) and returns the common mode for the Rb
   * - ibiasp, ibiasn
     - in
     - 10 uA into each op-amp's bias diode
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, and ground

The network is one res_high_po array (inamp_network) of units w 0.69 um by
l 33.53 um, all in parallel within a group. Each R2 has 14 units and 2R1 has
27, so 1 + R2/R1 = 1 + 2 * 27/14 = 4.857 and 2R1 is about 600 Ohm (604 Ohm at
tt). The three groups share one common-centroid pattern of 5 rows by 11 with
2R1 in the middle unit, and a dummy body at each row end. Parallel units are needed
because a series string would want units of 43 Ohm, which res_high_po cannot
draw. The narrow unit keeps the array's capacitance to the substrate small,
which matters for the follower loop (see the design record below).

vcm2 comes from a replica of the op-amp's input device. Four fingers of the
input pair's unit (inamp_replica, all diode-connected) carry 60 uA, which is
the pair's current per finger, and their sources sit on a 5 kOhm res_high_po
step (inamp_step). vcm2 is then one input-device vgs above a 0.3 V step, and
each op-amp's tail node sits on that step as the threshold moves: 0.31 V at
tt, 0.29 V at ss_cold and 0.26 V at ff_cold, where res low shortens the step.

Op-amp
------

The op-amp (lna_opamp) is a two-stage Miller amplifier. The nfet_01v8_lvt
input pair works into pfet_01v8_lvt mirror loads, a pfet_01v8_lvt
common-source device drives the output, and an nfet_01v8 mirror copies the
op-amp's 10 uA into the tail and the output sink. Compensation is a
cap_mim_m3_1 capacitor in series with a res_high_po nulling resistor from the
first stage's output to the op-amp output.

.. list-table::
   :header-rows: 1
   :widths: 14 10 62

   * - Port
     - Direction
     - Function
   * - inp, inm
     - in
     - non-inverting and inverting inputs
   * - out
     - out
     - output
   * - ibias
     - in
     - 10 uA into the bias diode
   * - vdd, vss
     - supply
     - supply and ground

.. list-table:: Devices of one op-amp and of the replica. Current at tt from
   the operating point below.
   :header-rows: 1
   :widths: 18 16 14 10 22 12

   * - Part (set)
     - Type
     - W/L (um) a finger
     - Fingers a unit
     - Units
     - Current (uA)
   * - input pair (opamp_pair)
     - nfet_01v8_lvt
     - 8 / 0.35
     - 2
     - 4 a side, ABBA/BAAB
     - 115 a side
   * - bias (opamp_bias)
     - nfet_01v8
     - 4 / 1
     - 2
     - 1 diode, 24 tail, 40 sink, 5 rows of 13
     - 10, 229, 410
   * - mirror loads (opamp_load)
     - pfet_01v8_lvt
     - 12 / 1.5
     - 2
     - 8 diode, 8 output
     - 115 each
   * - output device (opamp_out)
     - pfet_01v8_lvt
     - 8 / 0.5
     - 2
     - 13, one row, no diode
     - 410
   * - Miller capacitor (opamp_cc)
     - cap_mim_m3_1
     - 14 x 14
     - 
     - 4, 2 x 2
     - 1.60 pF at tt
   * - nulling resistor (opamp_rz)
     - res_high_po
     - 2.85 x 8.0
     - 
     - 1
     - 1054 Ohm at tt
   * - vcm2 replica (inamp_replica)
     - nfet_01v8_lvt
     - 8 / 0.35
     - 1
     - 2 a side, AB/BA
     - 60 in all

Every array has a dummy unit at each row end (a dummy ring for the capacitor).
The tail is 24 units against the diode's one but carries 229 uA, not 240,
because its drain sits at 0.31 V against the diode's 0.67 V. The output device
runs at 0.99 uA a square against the loads' 0.90, close to the loads' current
density. Its shorter channel still puts its vgs 68 mV under the loads', which
leaves -0.9 to -2.2 mV of systematic offset at the op-amp input over the
corners. The two op-amps carry the same offset, so it moves the output common
mode and cancels in the differential output.

The mirror loads are 1.5 um long because their output conductance sets the
first stage's gain, and the output device is 0.5 um long because its gate
capacitance sets the nulling resistor's pole. The input pair is 0.35 um long
to keep its gate near 135 fF, overlaps included, at the gm that the noise
needs.

Operating point at tt
---------------------

From the stage bench of ``make opamp-study`` at tt (1.80 V, 27 C), one finger
of each group of the first op-amp, with the group's current and gm.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 9 9 9 9 10

   * - Group
     - Fingers
     - Current (uA)
     - vgs (V)
     - vds (V)
     - vdsat (V)
     - gm (mS)
     - gm/id (1/V)
   * - input pair, inverting side
     - 8
     - 114.8
     - 0.609
     - 0.845
     - 0.075
     - 2.233
     - 19.4
   * - input pair, non-inverting side
     - 8
     - 114.1
     - 0.607
     - 0.914
     - 0.074
     - 2.219
     - 19.5
   * - mirror load, diode
     - 16
     - 114.8
     - 0.645
     - 0.645
     - 0.183
     - 1.115
     - 9.7
   * - mirror load, output
     - 16
     - 114.1
     - 0.645
     - 0.577
     - 0.183
     - 1.109
     - 9.7
   * - output device
     - 26
     - 409.7
     - 0.577
     - 0.881
     - 0.170
     - 3.824
     - 9.3
   * - bias diode
     - 2
     - 10.0
     - 0.670
     - 0.670
     - 0.101
     - 0.159
     - 15.9
   * - tail
     - 48
     - 228.9
     - 0.670
     - 0.309
     - 0.101
     - 3.654
     - 16.0
   * - output sink
     - 80
     - 409.7
     - 0.670
     - 0.918
     - 0.101
     - 6.468
     - 15.8
   * - vcm2 replica
     - 4
     - 60.0
     - 0.613
     - 0.613
     - 0.077
     - 1.159
     - 19.3

The pfet voltages are given as source-gate and source-drain magnitudes.

Study
-----

``make opamp-study`` runs ``study/opamp/opamp.py``, which writes plain
ngspice decks from ``study/opamp/opamp.sp.j2`` and runs each with one
thread. It takes about 35 s with 8 jobs. Each corner has five benches on the
rendered netlist:

- stage: the in-amp stage with 1 pF on each output, fed through 10 pF and
  2 MOhm from a differential source, for the operating point, the headroom of
  every transistor, G2 at 1 MHz and the input capacitance;
- cm and dm: two op-amps on the network, each with 1 pF, and a Middlebrook
  injection (voltage, then current) at both outputs, in phase for the
  follower loop and in antiphase for the differential loop;
- open: both op-amps open loop with the same load, their inverting inputs held
  by a slow servo, for the gain-bandwidth abs(A(10 MHz)) * 10 MHz; one op-amp
  on 1 pF alone, on a supply of its own, for its supply current (ibias
  included) and gm1/(2 pi Cc); and a lone input pair with its drains, sources
  and other gate held, whose gate current gives the input device's gate
  capacitance. The operating point's cgg (98 to 104 fF) leaves out the overlap
  capacitances, so the table takes the gate current;
- noise: one op-amp as a non-inverting amplifier on noiseless R2 and R1, for
  its input-referred noise at 1 MHz.

The corners are the lock's five and ss with res low at both temperature ends.
The kit's combined library has no section that pairs ss or ff devices with a
resistor corner, so the study writes its own section for each corner from the
kit's parameter and rescap includes, with res and cap both low or both high as
the lock pairs them. The sf and fs crossings, at both temperature ends and both
supply ends, run the stage bench for headroom only.

Results of ``make opamp-study`` (15 corners in 34 s with 8 jobs). Blank cells
are figures that the crossing runs do not take. The targets are the op-amp
table of ``blocks/lna/lna.toml``, and the study prints any that a corner
misses. This run missed none.

.. list-table::
   :header-rows: 1
   :widths: 12 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6

   * - Corner
     - GBW (MHz)
     - PM follower (deg)
     - Follower crossover (MHz)
     - PM differential (deg)
     - abs(T) at 1 MHz
     - Phase of T at 1 MHz (deg)
     - Cin (fF)
     - Input gate (fF)
     - Output stage (uA)
     - Noise (nV/rtHz)
     - Supply (uA)
     - Least headroom (mV)
     - G2 at 1 MHz
     - Offset (mV)
     - A0 (dB)
   * - tt
     - 163
     - 67.3
     - 191
     - 87.4
     - 26.2
     - -52
     - 66
     - 134
     - 410
     - 5.54
     - 649
     - 208
     - 4.757
     - -1.29
     - 47.1
   * - ss_cold
     - 190
     - 61.5
     - 289
     - 91.9
     - 29.1
     - -49
     - 64
     - 135
     - 411
     - 4.51
     - 647
     - 212
     - 4.759
     - -0.88
     - 47.3
   * - ss_hot
     - 130
     - 67.6
     - 183
     - 90.9
     - 22.2
     - -57
     - 64
     - 137
     - 411
     - 6.66
     - 653
     - 237
     - 4.750
     - -1.03
     - 46.6
   * - ff_cold
     - 211
     - 66.1
     - 216
     - 84.3
     - 30.9
     - -46
     - 68
     - 130
     - 408
     - 4.33
     - 644
     - 183
     - 4.762
     - -1.54
     - 47.5
   * - ff_hot_low
     - 140
     - 66.6
     - 145
     - 85.4
     - 21.0
     - -47
     - 69
     - 135
     - 409
     - 6.49
     - 650
     - 181
     - 4.717
     - -1.75
     - 44.2
   * - ss_rlo_cold
     - 208
     - 66.1
     - 238
     - 87.1
     - 29.0
     - -43
     - 66
     - 127
     - 409
     - 4.53
     - 642
     - 170
     - 4.749
     - -0.90
     - 46.4
   * - ss_rlo_hot
     - 154
     - 61.7
     - 145
     - 82.8
     - 22.9
     - -47
     - 69
     - 126
     - 408
     - 6.71
     - 645
     - 151
     - 4.729
     - -1.07
     - 45.0
   * - sf_cold_low
     -
     -
     -
     -
     -
     -
     -
     -
     - 410
     -
     -
     - 215
     -
     - -1.02
     -
   * - sf_cold_high
     -
     -
     -
     -
     -
     -
     -
     -
     - 410
     -
     -
     - 220
     -
     - -1.15
     -
   * - sf_hot_low
     -
     -
     -
     -
     -
     -
     -
     -
     - 409
     -
     -
     - 199
     -
     - -1.21
     -
   * - sf_hot_high
     -
     -
     -
     -
     -
     -
     -
     -
     - 409
     -
     -
     - 204
     -
     - -1.35
     -
   * - fs_cold_low
     -
     -
     -
     -
     -
     -
     -
     -
     - 411
     -
     -
     - 218
     -
     - -1.24
     -
   * - fs_cold_high
     -
     -
     -
     -
     -
     -
     -
     -
     - 411
     -
     -
     - 223
     -
     - -1.40
     -
   * - fs_hot_low
     -
     -
     -
     -
     -
     -
     -
     -
     - 410
     -
     -
     - 124
     -
     - -1.82
     -
   * - fs_hot_high
     -
     -
     -
     -
     -
     -
     -
     -
     - 410
     -
     -
     - 108
     -
     - -2.16
     -
   * - group
     - fingers
     - current (uA)
     - vgs (V)
     - vds (V)
     - vdsat (V)
     - gm (mS)
     - gm/id (1/V)
   * - ---
     - ---
     - ---
     - ---
     - ---
     - ---
     - ---
     - ---
   * - input pair, inverting side
     - 8
     - 114.8
     - 0.609
     - 0.845
     - 0.075
     - 2.233
     - 19.4
   * - input pair, non-inverting side
     - 8
     - 114.1
     - 0.607
     - 0.914
     - 0.074
     - 2.219
     - 19.5
   * - mirror load, diode
     - 16
     - 114.8
     - 0.645
     - 0.645
     - 0.183
     - 1.115
     - 9.7
   * - mirror load, output
     - 16
     - 114.1
     - 0.645
     - 0.577
     - 0.183
     - 1.109
     - 9.7
   * - output device
     - 26
     - 409.7
     - 0.577
     - 0.881
     - 0.170
     - 3.824
     - 9.3
   * - bias diode
     - 2
     - 10.0
     - 0.670
     - 0.670
     - 0.101
     - 0.159
     - 15.9
   * - tail
     - 48
     - 228.9
     - 0.670
     - 0.309
     - 0.101
     - 3.654
     - 16.0
   * - output sink
     - 80
     - 409.7
     - 0.670
     - 0.918
     - 0.101
     - 6.468
     - 15.8
   * - vcm2 replica
     - 4
     - 60.0
     - 0.613
     - 0.613
     - 0.077
     - 1.159
     - 19.3

The least headroom is on the tail, except at ff_hot_low and the fs hot
crossings, where it is the mirror load's output side, whose drain sits one
output-device vgs below vdd. At fs, 85 C, 1.98 V that device keeps 108 mV, the
closest any device comes to the 100 mV line.

Gain-bandwidth against gm1/(2 pi Cc)
------------------------------------

At tt the lone op-amp on 1 pF reads 199 MHz, against gm1/(2 pi Cc) of 221 MHz
from its operating point (gm1 2.22 mS, Cc 1.60 pF). The 10 % between them is
the output stage's finite gain at 10 MHz. With the network as load the
gain-bandwidth falls to 163 MHz, because the network takes the output stage's
gain down to about 4.

The follower margin from the pole positions at tt is 63.5 degrees against
67.3 simulated: fu of 221 MHz, the second pole at 333 MHz, the nulling
resistor's pole on the first stage's node at 335 MHz and its zero at 125 MHz,
the mirror's pole at 74 MHz with its zero at twice that, and R2 on half the
input gate at 2.7 GHz. ``tests/test_opamp_study.py`` runs tt in CI and holds
both comparisons (15 % and 8 degrees).

G2 at 1 MHz
-----------

G2 at 1 MHz reads 4.717 to 4.762 over the corners against 1 + R2/R1 of 4.857,
a ratio of 0.971 to 0.980. That is abs(T/(1 + T)) with abs(T) of 21 to 31,
but at a phase of -43 to -57 degrees, not the -80 degrees that the plan's gain
chain assumed. The op-amp's DC gain is only 44 to 48 dB with the network as
load, so its dominant pole sits near 1 MHz and T keeps more of its real part
there. The chain's line for abs(T/(1 + T)) is therefore 0.976 with 0.5 % either
way, not 0.99, and stage 1's work sets the network's ratio with that figure.

Design record
-------------

The sizes came from a sweep on a flat copy of the circuit, with ideal feedback
resistors, which is not kept. The runs below are of the committed netlist with
``make opamp-study``, changing one parameter set at a time.

1. Network units of w 1.41 um by l 69.32 um, nulling resistor of l 6.5 um:
   every target met except the follower margin, 53.3 degrees at ff_cold and
   48.5 at ss with res low at 85 C. The flat copy with ideal resistors had
   given 57 to 74 degrees. The network's res_high_po bodies, 5,400 um2 of
   them, load the inverting inputs and the outputs.
2. Network units of w 0.69 um by l 33.53 um, a quarter of the area for the same
   ratio: the follower margin rose to 56.6 degrees at the res-low crossing and
   62.4 or more elsewhere.
3. Nulling resistor of l 7.0, 7.5, 8.0 and 8.5 um: the least follower margin
   over the seven corners was 58.5, 60.2, 61.5 and 56.8 degrees. A longer
   resistor helps at res low and costs at ss_cold, where the zero falls
   furthest below the crossover. The design keeps 8.0 um.

Not covered yet
---------------

The study runs no mismatch, so the op-amp's random offset and the network's
ratio spread are not measured. The crossings are run for headroom only. No
layout exists, so parasitics are not in any figure. The step response of the
stability row and the block's own rows wait for the whole front end.
