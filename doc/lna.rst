Front end (lna)
===============

The front end amplifies a differential input by 20 in two stages. Stage 1 is a
diode-loaded nfet_01v8_lvt pair with pfet bleeds, which gives a gain A1 near
4.3 that depends little on process. Its outputs are coupled through 10 pF
capacitors to the in-amp stage, which takes the rest of the gain as a ratio of
res_high_po resistors. A copy of the 10 uA ibias feeds every current. The
plan's figures are in ``blocks/lna/lna.toml``, and the hand analysis is in
"Hand analysis of the front end".

Every device sits inside one of the project's primitives. The parameter sets
are in ``blocks/lna/top`` (stage 1, coupling and bias), ``blocks/lna/inamp``
and ``blocks/lna/opamp``, and ``make netlists`` renders them with
``templates/lna.spice.j2`` and the in-amp and op-amp templates into
``build/netlist/lna.spice``, which stands alone. ``kiebit.schematic`` refuses
to write a netlist that holds an element outside a primitive, an ideal element
or an ``m=`` on a subcircuit of our own. The block has no layout yet, so every
figure below is of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, common mode 1.0 V from the source
   * - outp, outn
     - out
     - differential output, 1 pF to ground on each; outp rises with inp
   * - ibias
     - in
     - 10 uA into the block
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, and ground

Stage 1
-------

The input pair works into diode-connected nfet_01v8_lvt loads from each output
to vdd. A pfet bleed in parallel with each load takes 66 % of the branch
current away from the diode, so the loads carry a third of the pair's current
and the stage gains

    A1 = gm1 / (gmL (1 + eta) + gds1 + gdsL)

The pair and the loads are one device type, so mobility cancels between them.
The drain of the device on inp (o1n) falls as inp rises, so o1n feeds the
op-amp that drives outn and outp rises with inp.

.. list-table:: Devices of stage 1, the coupling and the bias. Current at tt
   from the operating point below.
   :header-rows: 1
   :widths: 20 14 12 8 26 14

   * - Part (set)
     - Type
     - W/L (um) a finger
     - Fingers a unit
     - Units
     - Current
   * - input pair (stage1_pair)
     - nfet_01v8_lvt
     - 10 / 1
     - 4
     - 20 a side, ABBA/BAAB
     - 949 uA a side
   * - loads (stage1_load)
     - nfet_01v8_lvt
     - 13.9 / 1
     - 2
     - 2 a side, AB/BA
     - 323 uA a side
   * - tail (stage1_tail)
     - nfet_01v8
     - 5 / 1
     - 4
     - 1 diode, 50 tail, 3 rows of 17
     - 39 uA, 1.90 mA
   * - bias head (bias_head)
     - nfet_01v8
     - 4 / 1
     - 2
     - 1 diode, 2 out, ARA
     - 10 uA, 19.6 uA
   * - pfet bias array (bias_pfet)
     - pfet_01v8
     - 8 / 4
     - 2
     - 2 diode, 64 + 64 bleeds, 2 + 2 op-amp biases, 6 vcm2, 4 tail reference,
       12 x 12
     - 9.8 uA a unit
   * - coupling capacitors (coupling_ccp, coupling_ccn)
     - cap_mim_m3_1
     - 14 x 14
     -
     - 25 a side, 5 x 5 with a dummy ring
     - 10.01 pF a side at tt
   * - bias resistors (coupling_rb)
     - res_high_po
     - 0.35 x 100
     -
     - 22 a side in series, two rows of 22
     - 2.21 MOhm a side at tt

Every array has a dummy unit at each row end (a dummy ring for the
capacitors). The loads are a pair instance with its common terminal and both
gates on vdd and its two drains on the outputs. The devices are symmetric, so
ngspice sees each load with source and drain swapped, and the headroom check
leaves the loads out and reads their current instead.

We sized the stage from the gm/ID form of A1 (H1 in the design review), with
gm/ID read from the operating point. At tt the pair runs at gm/ID 17.0 and
the loads at 9.8 with eta of 0.11, so 16.12 mS over 3.74 mS gives 4.31 against
4.32 from the ac run. The load width sets A1 continuously, and the network's
ratio stays at 4.857. The first load width, 12.5 um, put the gain at 20.33 to
21.90 over the five corners the lock then had, and 13.9 um puts it at 19.39
to 20.82 over the six, centred on 20.1.

The bleeds are long (4 um) for their 1/f noise and wide for headroom. Their
source-gate voltage is at most 1.38 V at the lock's corners and 1.42 V at sf,
-40 C, 1.98 V, and the nfet that sinks the pfet array's reference current
keeps at least 132 mV above its saturation voltage (sf, -40 C, 1.62 V). The
first width, 6.25 um, left 105 mV there.

Coupling
--------

Each stage-1 output reaches its op-amp input through a cap_mim_m3_1 array of
25 units, 10.01 pF at tt, with the bottom plates on the stage-1 output and
the top plates on the op-amp input. Each op-amp input is biased from vcm2
through 22 res_high_po units in series, 2.21 MOhm at tt. The high-pass corner
1/(2 pi Rb Cc) is then 7.2 kHz, and the divider Cc/(Cc + Cin) reads 0.990 to
0.992 in the ac run, where the plan allowed 0.96.

Bias
----

ibias enters the diode of bias_head, whose two output units sink 19.6 uA from
the two diode units of the pfet array. Every pfet unit then carries 9.8 uA.
The pfet array copies that into both bleeds (64 units each), each op-amp's
bias diode (2 units, 20 uA), the vcm2 replica (6 units, 60 uA) and the tail's
diode (4 units). The tail mirror multiplies that by 50 into the pair's tail.
The bleeds and the tail therefore come from one pfet array, and the
bleed-to-tail ratio holds in the pfet array's matching and the tail mirror.

The tail's drain sits at 0.33 to 0.44 V against its diode's 0.70 V, and it
delivers 1.6 to 5.1 % less than its ratio, most of it at the cold corners.
That raises the bleed share there, which is where A1 is lowest, so the
shortfall narrows the gain's spread over the corners (see "Stage-1 design
record"). Under mismatch the bleed-to-tail ratio spreads by 1.1 % (one sigma
of 30 samples at tt), which moves A1 by about 1 %.

Operating point of stage 1 and the bias at tt
---------------------------------------------

From the stage bench of ``make lna-study`` at tt (1.80 V, 27 C), one finger of
each group with the group's current and gm. The load's vgs and vds are read
with its terminals swapped (gate to vdd, drain on the output).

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
   * - input pair, inp side
     - 80
     - 949.4
     - 0.614
     - 0.603
     - 0.100
     - 16.119
     - 17.0
   * - load, o1n
     - 4
     - 323.4
     - 0.810
     - 0.810
     - 0.198
     - 3.180
     - 9.8
   * - bleed, o1n
     - 128
     - 625.9
     - 1.298
     - 0.811
     - 0.234
     - 4.502
     - 7.2
   * - pfet bias diode
     - 4
     - 19.6
     - 1.298
     - 1.298
     - 0.234
     - 0.141
     - 7.2
   * - tail
     - 200
     - 1898.8
     - 0.700
     - 0.385
     - 0.118
     - 26.458
     - 13.9
   * - tail diode
     - 4
     - 39.2
     - 0.700
     - 0.700
     - 0.118
     - 0.543
     - 13.9
   * - ibias diode
     - 2
     - 10.0
     - 0.670
     - 0.670
     - 0.101
     - 0.159
     - 15.9
   * - pfet bias sink
     - 4
     - 19.6
     - 0.670
     - 0.501
     - 0.101
     - 0.313
     - 15.9

The stage-1 outputs sit at 0.989 V, the tail node at 0.386 V and vcm2 at
0.908 V. The pfet voltages are source-gate and source-drain magnitudes.

Rows on the schematic
---------------------

``signoff run signoff/lna.toml`` at commit 10cd2e6, on the schematic at the
lock's six corners. The offset row is in "Offset" below, and the two-tone
figure, which no row holds, comes from ``make twotone`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 14 14

   * - Corner
     - Gain at 1 MHz (V/V)
     - -1 dB (MHz)
     - Noise at 1 MHz (nV/rtHz)
     - Supply (mA)
     - 1/f corner (kHz)
   * - tt
     - 20.36
     - 19.5
     - 3.01
     - 3.32
     - 41.2
   * - ss_cold
     - 19.77
     - 20.0
     - 2.51
     - 3.10
     - 46.5
   * - ss_hot
     - 20.82
     - 14.5
     - 3.54
     - 3.28
     - 37.1
   * - ff_cold
     - 19.39
     - 27.1
     - 2.44
     - 3.33
     - 48.0
   * - ff_hot_low
     - 20.41
     - 17.7
     - 3.51
     - 3.31
     - 37.2
   * - ss_cold_rhigh
     - 19.82
     - 17.8
     - 2.45
     - 3.30
     - 48.0
   * - specification
     - 18.4 to 21.6
     - 10 or more
     - 4 or less
     - 4 or less
     - 20 or less (stretch)

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - Corner
     - Gain deviation at 400 mVpp (%)
     - Overshoot, current step (%)
     - Overshoot, input step (%)
     - Start-up (us)
     - IM3 (dBc)
   * - tt
     - +0.48
     - 4.9
     - 0.70
     - 31
     - -57.7
   * - ss_cold
     - +0.86
     - 5.1
     - 0.78
     - 60
     - -53.0
   * - ss_hot
     - +0.33
     - 3.3
     - 0.53
     - 79
     - -61.2
   * - ff_cold
     - +0.84
     - 7.5
     - 0.95
     - 52
     - -53.0
   * - ff_hot_low
     - +0.32
     - 8.1
     - 0.63
     - 34
     - -61.1
   * - ss_cold_rhigh
     - +0.83
     - 14.2
     - 0.61
     - 55
     - -53.5
   * - specification
     - 1 or less
     - 20 or less
     - 20 or less
     - 1000 or less
     - none

Every binding row is met on the schematic. The closest are linearity, 14 %
under its row at ss_cold, the current-step overshoot, 29 % under at
ss_cold_rhigh, and the noise, 11 % under at ss_hot. The gain keeps at least
3 % to its limits, the bandwidth 45 % and the supply 17 %. The stretch rows are
not met: the gain spans 19.39 to 20.82 where gain_tight asks for 19.4 to 20.6,
and the MOSFETs' 1/f corner is 37 to 48 kHz against 20 kHz. Rb's own term
(rb_1m_nv) is 0.41 to 0.52 nV/rtHz. The planted fault halve_rdeg (2R1 at half
its value) takes the gain to about 35 and is caught at every corner.

The crossings run in ``make lna-study`` with its stage bench (the gain at
1 MHz and the headroom of every device), here at commit 10cd2e6 with 18
corners and crossings in 272 s on 8 jobs. The gain there stays within 19.43 to
20.72: sf and fs at both temperature ends and both supply ends, ss with res
low and ff with res high at both temperature ends. The least headroom of
stage 1 and the bias is 132 mV (sf, -40 C, 1.62 V, the pfet array's sink) and
of the whole block 109 mV (fs, 85 C, 1.98 V, an op-amp's mirror load).

Large-signal, step and start-up benches
---------------------------------------

Each transient bench starts from the operating point, where the coupling
capacitors are already charged, and writes its waveforms for a post in
``kiebit`` that prints the figures. A post that cannot measure a run fails it
and prints nothing.

Sweep. The bench takes the small-signal gain at 1 MHz from an ac run, then
drives one 21 us transient at 1 MHz whose amplitude steps every three periods,
at a zero crossing, through seven levels. The input is scaled by the ac gain,
so the levels give 10, 25, 50, 100, 200, 300 and 405 mVpp at the output. The
post (``kiebit.linearity sweep``) drops the first period of each level and
takes the fundamental of input and output by a Fourier integral over the
other two. gain_dev_pct is the largest deviation of a level's gain from the ac
gain. The top level is set above 400 mVpp so that the output passes 400 mVpp
even where the gain sags, and the post fails a run whose top level stays under
400 mVpp or whose bottom level lies above 10.5 mVpp. At tt the 10 mVpp level
reads -0.009 % against the ac gain, which bounds the transient's own error.
A copy of the deck with a 5 ns step, run at tt while the step was chosen and
before the nulling resistor was shortened, read every level within 0.001 % of
the same deck at 10 ns. The gain rises with amplitude at
every corner, most at the cold corners, where stage 1's loads run closest to
their threshold.

Two-tone. Two tones at 1.0 and 1.1 MHz of 200 mVpp each at the output, so
that their sum peaks at 400 mVpp, run for 12 us. The post takes the tones and
the products at 0.9 and 1.2 MHz over the last 10 us, one common period, and
prints the worse product against its own tone as im3_dbc. For a memoryless
cubic the IM3 of two tones of amplitude A is the gain deviation of one tone of
amplitude A, (3/4)(a3/a1)A^2. At tt the sweep reads +0.109 % at 200 mVpp,
which predicts -59.2 dBc, and the bench reads -58.7 dBc at 0.9 MHz and
-57.7 dBc at 1.2 MHz. ``tests/test_linearity.py`` runs both posts on an ngspice
deck of an ideal cubic and holds them to the closed forms within 1 %.

Step. The stability row takes two steps, by the rule of C1 in the design
review. The 10 uA step into both outputs runs first, with a 20 ps time step
over 60 ns, because the common-mode loop rings at 0.3 to 0.5 GHz. Its figure is the
swing past the final value after the first peak, over that peak, and the final
value is the mean of the last 5 ns. The 2 mV differential input step runs as a
second transient, with a 200 ps time step over 250 ns, and its figure is the
overshoot past the output's value 0.2 us after the step, over the change to
that value. That value is already about 0.4 mV under the peak of the settled
response, because Rb and Cc start to pull the output back with a 22 us time
constant, so every corner reads 0.5 to 1 % for this step. The current step is
the one that matters. At ss_cold_rhigh the output rises by 2.30 mV in the
0.53 ns before the loop answers, then swings to 0.33 mV below its final value
1.2 ns later, which is 14.2 %. A copy of the bench with half the time steps
(10 ps and 100 ps) read 14.16 % at ss_cold_rhigh against the bench's 14.18 %.

Start-up. vdd ramps from 0 V to the corner's value in 10 us, and the bench's
ibias ramps with it, as a source fed from the same supply would. The final
values are the operating point at the corner's vdd, and the post
(``kiebit.transient startup``) takes the time from the end of the ramp until
both outputs stay within 10 mV of them. It fails a run in which either output
is still outside the band at the end of the 300 us record, or entered it less
than 50 us before the end. The outputs come up with stage 1 and then settle
with Rb and Cc, so the slowest corner is ss_hot, where the coupling's resistors
are high, at 79 us. The figure below is that run, from ``make startup-plot
CORNER=ss_hot``.

.. image:: figures/lna_startup_ss_hot.svg
   :alt: start-up of the front end at ss_hot, vdd and both outputs against time

Offset
------

Stage 1's offset only moves its operating point, because the coupling
capacitors block it, so the offset comes from the two op-amps. Each op-amp's
input pair is 8 fingers of nfet_01v8_lvt, 8 um by 0.35 um, a side, and its
mirror load 16 fingers of pfet_01v8_lvt, 12 um by 1.5 um. The kit's Pelgrom
coefficients for the threshold are 5.456 mV um for nfet_01v8_lvt and
10.89 mV um for pfet_01v8_lvt, so the pair contributes sqrt(2) * 5.456 /
sqrt(64 * 0.35) = 1.630 mV and the load sqrt(2) * 10.89 / sqrt(192 * 1.5) =
0.908 mV, scaled by gm of the load over gm of the pair (1.115 / 2.233 mS at
tt) to 0.453 mV. One op-amp then has 1.692 mV (one sigma) at its input. Each
op-amp's offset reaches the differential output with G2 at DC, 4.755, and the
two add in power, so the input-referred sigma is sqrt(2) * 1.692 * 4.755 /
20.36 = 0.559 mV, and 3 sigma is 1.68 mV. The op-amps' systematic offset, -1.29
mV each at tt, moves both outputs together and cancels.

The offset row runs 30 fixed-seed samples at tt. At commit 10cd2e6 they read a
mean of -0.137 mV and 3 sigma of 1.58 mV, so mean + 3 sigma is 1.45 mV and
mean - 3 sigma is -1.72 mV, against 6 mV and the hand figure of 1.68 mV.
``make mc`` ran the same bench over 300 samples at the same commit, in 578 s
on 8 cores: a mean of -0.055 mV, a sigma of 0.523 mV and 3 sigma of 1.57 mV
(mean - 3 sigma -1.62 mV, mean + 3 sigma 1.51 mV). The hand figure is 7 %
above that, within what the gm ratio read at tt and the kit's other mismatch
terms leave open, and the histogram follows its normal fit.

The locked row has only a maximum, so signoff holds mean + 3 sigma to it and
leaves mean - 3 sigma free. signoff/lna.toml therefore adds the row offset_low,
which holds mean - 3 sigma of the same samples to -6 mV.

Gain chain
----------

At tt the chain from the operating point is A1 = 4.31, Cc/(Cc + Cin) =
10.01/(10.01 + 0.066) = 0.9934, 1 + R2/R1 = 4.857 and abs(T/(1 + T)) =
0.977 with T of 26.3 at -52 degrees from the op-amp study, which gives 20.32
against 20.36 from the ac run. The ac run's own divider is 0.9909, because the
bias resistors and the capacitor array add about 25 fF at each op-amp input.
``tests/test_lna_study.py`` holds this comparison within 2 % and A1 against
the operating point within 3 %.

After extraction of the in-amp stage the ratio at the op-amps' sense nodes is
4.8573 against the drawn 4.8571 (see "In-amp stage layout"), so the chain is
not re-centred. With the extracted op-amps, T at 1 MHz is 24.0 at -54 degrees
(see "Op-amp layout"), the last factor becomes 0.976, and the chain gives
4.31 x 0.9934 x 4.8573 x 0.976 = 20.29 at tt. The stage-1 and coupling
factors are still those of the schematic.

Over the corners A1 spans 4.11 (ff_cold) to 4.42 (ss_hot), 7.5 %, and the
rest of the chain moves by less than 1 %. A1 rises with temperature (4.20 at
ss_cold against 4.42 at ss_hot), and that is most of the spread.

Noise
-----

The input-referred density at 1 MHz by device group, from ngspice's own
per-device terms (``make lna-study``, ``kiebit.noise``), in nV/rtHz. Stage 1
is the pair, the loads and the bleeds together.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10 10

   * - Corner
     - Pair
     - Loads
     - Bleeds
     - Op-amps
     - Network
     - Rb
     - Stage 1
     - Total
   * - tt
     - 1.91
     - 0.94
     - 0.75
     - 1.83
     - 0.66
     - 0.46
     - 2.25
     - 3.01
   * - ss_cold
     - 1.53
     - 0.77
     - 0.63
     - 1.57
     - 0.58
     - 0.43
     - 1.82
     - 2.51
   * - ss_hot
     - 2.28
     - 1.09
     - 0.88
     - 2.16
     - 0.75
     - 0.41
     - 2.67
     - 3.54
   * - ff_cold
     - 1.48
     - 0.78
     - 0.60
     - 1.50
     - 0.56
     - 0.52
     - 1.77
     - 2.44
   * - ff_hot_low
     - 2.26
     - 1.09
     - 0.86
     - 2.13
     - 0.73
     - 0.48
     - 2.65
     - 3.51
   * - ss_cold_rhigh
     - 1.49
     - 0.78
     - 0.61
     - 1.51
     - 0.62
     - 0.36
     - 1.79
     - 2.45
   * - budget
     -
     -
     -
     - 2.4
     - 0.72
     - 0.67
     - 2.6
     - 3.7

At 85 C stage 1 sits 0.07 nV/rtHz over its line and the network 0.03 over
its, while the op-amps and Rb stay under theirs, so the total is 3.54 against
the budget's 3.7. Nothing in the bias adds noise, because every bias device
sits in the common mode. At tt the pair's 1.91 nV/rtHz compares with
sqrt(2 * 4kT gamma / gm1) = 1.84 nV/rtHz for gamma of 1.65 and gm1 of
16.1 mS, and the op-amps' 1.83 with sqrt(2) times one op-amp's 5.54 nV/rtHz
over A1 and the divider, 1.83. Both comparisons are in
``tests/test_lna_study.py``, and the Rb term's comparison with
sqrt(4kT/Rb)/(2 pi f Cc) is in ``tests/test_noise.py``.

The stage-1 current was settled here (H2). Raising the tail from 50 to 56
units (1.09 mA a side, bleed share 59 %, load width 12.5 um for the same gain)
took the noise at ss_hot from 3.54 to 3.48 nV/rtHz and the supply from 3.32 to
3.56 mA at ff_cold, and widened the gain's spread (largest over least) from
7.4 to 8.7 %. The pair
is only 40 % of the noise power, so more current buys little, and the design
keeps 0.95 mA a side.

Supply
------

.. list-table:: Supply current at tt by branch, from the drawn ratios and the
   operating point.
   :header-rows: 1
   :widths: 50 20

   * - Branch
     - Current (mA)
   * - stage-1 tail (the bleeds and loads return through it)
     - 1.90
   * - two op-amps, with their 20 uA bias each
     - 1.29
   * - vcm2 replica
     - 0.06
   * - tail diode, pfet array diode and ibias
     - 0.07
   * - total, ac run
     - 3.32

The bias is a copy of ibias, so the supply current moves only with the
mirrors' output conductance: 3.10 mA at ss_cold to 3.33 mA at ff_cold and
3.45 mA at the sf, 85 C, 1.98 V crossing.

Mismatch
--------

``make lna-study`` draws 30 fixed-seed mismatch samples at tt. The least load
current is 300 uA against a mean of 324, the bleed share stays within 0.645 to
0.673, and the bleed-to-tail ratio spreads by 1.1 % (one sigma), so every
load keeps most of its current and none is starved.

Stage-1 design record
---------------------

Each step is a run of the committed netlist, changing one parameter set.

1. Loads of 12.5 um, bleed units of 6.25 um: gain 20.33 to 21.90, noise 3.46
   nV/rtHz at ss_hot, supply 3.32 mA.
2. Loads of 13.9 um: gain 19.37 to 20.79, centred. The study then showed
   105 mV of headroom on the bleed gate's sink at sf, -40 C, 1.62 V.
3. Bleed units of 8 um: 132 mV at that crossing, gain 19.39 to 20.82, noise
   unchanged.
4. Tail of 56 units with loads of 12.5 um: see "Noise". Not kept.
5. Tail mirror of l 2 um (w 10 um): the tail's shortfall moved from 1.6 to
   5.1 % to 1.1 to 4.3 %, and the gain's spread from 7.4 to 7.5 %. Not kept.
6. A replica of the input device (two fingers on each input, at the pair's
   current per finger) held the tail diode's drain at the tail node's voltage,
   from a tail mirror whose reference unit is not diode-connected. The
   bleed-to-tail error fell to within 0.3 %, but the gain's spread grew from
   7.4 to 8.6 % (18.87 to 20.50), because the shortfall it removed had been
   largest at the cold corners, where A1 is lowest. The replica also kept only
   88 mV above saturation at sf, 85 C, 1.62 V. Not kept.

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
     - 20 uA into each op-amp's bias diode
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
op-amp's 20 uA into the tail and the output sink. Compensation is a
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
     - 20 uA into the bias diode, two units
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
     - 2 diode, 24 tail, 40 sink, 6 rows of 11
     - 20, 229, 410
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
     - 2.85 x 6.75
     - 
     - 1
     - 912 Ohm at tt
   * - vcm2 replica (inamp_replica)
     - nfet_01v8_lvt
     - 8 / 0.35
     - 1
     - 2 a side, AB/BA
     - 60 in all

Every array has a dummy unit at each row end (a dummy ring for the capacitor).
The tail is 24 units against the diode's two but carries 229 uA, not 240,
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
     - 4
     - 20.0
     - 0.670
     - 0.670
     - 0.101
     - 0.317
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

The corners are the lock's six and ss with res low at both temperature ends.
The kit's combined library has no section that pairs ss or ff devices with a
resistor corner, so the study writes its own section for each corner from the
kit's parameter and rescap includes, with res and cap both low or both high as
the lock pairs them. The sf and fs crossings, at both temperature ends and both
supply ends, run the stage bench for headroom only.

The follower margin is held to its 55 degrees at ss_hot, ff_cold, ss_rlo_hot
and ss_cold_rhigh, the gain-bandwidth and the loop gain at ss_hot, and the noise
at 85 C. The differential margin, the currents and the capacitances are held at
all eight corners, and the headroom at every run, crossings included.

With ``make opamp-study OPAMP=build/extracted/lna_opamp.spice`` the study runs
on an extracted op-amp. The subcircuit lna_opamp of that file replaces the
schematic's in a copy of lna_inamp.spice under build/study/opamp_extracted, so
both op-amps of the in-amp stage and the lone ones of the other benches are
extracted. The extracted cell must have the schematic's six ports, in any
order, and call only the kit's devices. It is flat and its fingers are named
X0, X1 and so on, so we place each MOSFET in its group by model and nets
instead of by name:

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Gate
     - Drain and source
   * - input pair, inverting side
     - nfet_01v8_lvt
     - inm
     - d1, tail
   * - input pair, non-inverting side
     - nfet_01v8_lvt
     - inp
     - d2, tail
   * - mirror load, diode
     - pfet_01v8_lvt
     - d1
     - d1, vdd
   * - mirror load, output
     - pfet_01v8_lvt
     - d1
     - d2, vdd
   * - output device
     - pfet_01v8_lvt
     - d2
     - out, vdd
   * - bias diode
     - nfet_01v8
     - ibias
     - ibias, vss
   * - tail
     - nfet_01v8
     - ibias
     - tail, vss
   * - output sink
     - nfet_01v8
     - ibias
     - out, vss

The net of an RC-extracted node is its name up to the first double underscore
(d1__label0xt5 is on d1), and the body must be vss for an nfet and vdd for a
pfet. A finger with drain, gate and source on its body net is a dummy and is
left out. Any other finger that fits no group stops the study before it
simulates. Magic netlists about half the fingers source first. ngspice then
gives such a finger a negative vds, a vgs taken from its drain and its drain
junction as capbs, so the headroom check is told which fingers are swapped,
the operating-point table corrects their voltages and the hand estimate reads
their capbs. Note that the lone Miller capacitor, nulling resistor and input
pair of the open bench are still the schematic's cells, so Cc, Rz and the input
gate capacitance (the table's input gate column) are not extracted values.

Results of ``make opamp-study`` (16 corners in 36 s with 8 jobs), run with the
nulling resistor of 6.75 um and the lock's sixth corner, ss_cold_rhigh. Blank cells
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
     - 66.4
     - 163
     - 85.0
     - 26.3
     - -52
     - 66
     - 134
     - 410
     - 5.54
     - 659
     - 208
     - 4.757
     - -1.29
     - 47.1
   * - ss_cold
     - 190
     - 68.0
     - 232
     - 89.2
     - 29.1
     - -48
     - 64
     - 135
     - 411
     - 4.50
     - 657
     - 212
     - 4.759
     - -0.91
     - 47.2
   * - ss_hot
     - 130
     - 70.0
     - 149
     - 88.3
     - 22.2
     - -57
     - 64
     - 137
     - 411
     - 6.66
     - 663
     - 237
     - 4.750
     - -1.05
     - 46.6
   * - ff_cold
     - 211
     - 63.5
     - 190
     - 82.2
     - 31.0
     - -46
     - 68
     - 130
     - 408
     - 4.33
     - 653
     - 183
     - 4.762
     - -1.50
     - 47.6
   * - ff_hot_low
     - 140
     - 63.1
     - 129
     - 83.3
     - 21.1
     - -47
     - 69
     - 135
     - 409
     - 6.49
     - 660
     - 182
     - 4.718
     - -1.73
     - 44.2
   * - ss_cold_rhigh
     - 176
     - 64.4
     - 279
     - 93.4
     - 30.2
     - -57
     - 60
     - 141
     - 413
     - 4.44
     - 660
     - 256
     - 4.779
     - -1.05
     - 49.4
   * - ss_rlo_cold
     - 208
     - 64.6
     - 206
     - 84.8
     - 29.0
     - -43
     - 66
     - 127
     - 409
     - 4.52
     - 652
     - 170
     - 4.749
     - -0.93
     - 46.4
   * - ss_rlo_hot
     - 153
     - 57.4
     - 135
     - 81.2
     - 22.9
     - -47
     - 69
     - 126
     - 408
     - 6.70
     - 655
     - 151
     - 4.729
     - -1.08
     - 44.9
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

The least headroom is on the tail, except at ff_hot_low and the fs hot
crossings, where it is the mirror load's output side, whose drain sits one
output-device vgs below vdd. At fs, 85 C, 1.98 V that device keeps 108 mV, the
closest any device comes to the 100 mV line.

Gain-bandwidth against gm1/(2 pi Cc)
------------------------------------

At tt the lone op-amp on 1 pF reads 198 MHz, against gm1/(2 pi Cc) of 221 MHz
from its operating point (gm1 2.22 mS, Cc 1.60 pF). The 10 % between them is
the output stage's finite gain at 10 MHz. With the network as load the
gain-bandwidth falls to 163 MHz, because the network takes the output stage's
gain down to about 4.

The follower margin from the pole positions at tt is 62.1 degrees against
66.4 simulated: fu of 221 MHz, the second pole at 333 MHz, the nulling
resistor's pole on the first stage's node at 387 MHz and its zero at 153 MHz,
the mirror's pole at 74 MHz with its zero at twice that, and R2 on half the
input gate at 2.7 GHz. ``tests/test_opamp_study.py`` runs tt in CI and holds
both comparisons (15 % and 8 degrees). The estimate is no guide at
ss_cold_rhigh, where it reads 74.9 degrees against 64.4 simulated.

G2 at 1 MHz
-----------

G2 at 1 MHz reads 4.718 to 4.779 over the corners against 1 + R2/R1 of 4.857,
a ratio of 0.971 to 0.984. That is abs(T/(1 + T)) with abs(T) of 21 to 31,
but at a phase of -43 to -57 degrees, not the -80 degrees that the plan's gain
chain assumed. The op-amp's DC gain is only 44 to 49 dB with the network as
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
   furthest below the crossover. The design kept 8.0 um.
4. The lock's sixth corner, ss_cold_rhigh (ss, high resistors, -40 C,
   1.98 V), then gave 48.8 degrees as a follower with 8.0 um, and the step
   bench on the whole block read 25.8 % after the current step. High
   resistors put the nulling zero at 92 MHz, far below the crossover, so the
   loop gain flattens above it and crosses at 350 MHz among the parasitic
   poles. The step bench was run at ss_cold_rhigh and at six crossings (ss
   with res low at 85 C and 1.62 V and at -40 C and 1.98 V, ff, sf and fs
   with res high at -40 C and 1.98 V, ss with res high at -40 C and 1.62 V)
   with shorter resistors. The worst current-step overshoot was 18.8 % at
   ss_cold_rhigh for 7.25 um (crossings not run), 16.9 % for 7.0 um (sf with
   res high), 14.5 % for 6.75 um (sf with res high, 14.3 % at ss with res low
   and 85 C) and 15.3 % for 6.5 um (ss with res low and 85 C). The design
   keeps 6.75 um, where the least follower margin of the study is 57.4
   degrees (ss with res low at 85 C) and ss_cold_rhigh has 64.4.

Primitive cells
---------------

Each of the 17 parameter sets under blocks/lna is drawn as a cell of its own
(``make layouts``), and signoff/lna.toml lists all of them, so every one of
them passes drc, lvs and extraction on its own before a block places it. Two
of them are large enough to need tap strips between their rows for the kit's
latch-up rules (bias_pfet and opamp_bias, see "Primitive library", "Tap
strips"). The pads of their pins are sized for the DC currents of the
schematic's operating point, which ``make pin-currents`` simulates at the
six corners and holds against the currents that each set names.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Set
     - Port
     - Named current (largest over the corners, at ff_cold unless noted)
   * - stage1_tail
     - da, s
     - 1.95 mA (1.905 and 1.945 mA)
   * - stage1_pair
     - s, da, db
     - 1.95 mA (1.905), 1.00 mA each (0.953)
   * - bias_pfet
     - s, da, db
     - 1.45 mA (1.423), 0.65 mA each (0.632)
   * - stage1_load
     - s, da, db
     - 0.70 mA (0.661), 0.35 mA each (0.330), at ff_hot_low
   * - opamp_bias
     - s, db, da
     - 0.65 mA (0.650), 0.45 mA (0.406) at ss_cold_rhigh, 0.25 mA (0.224)

The in-amp network's groups are set by the ratio of their bodies, so its
wiring is part of the gain. As first drawn, with its pins near the bottom of
a 195 um cell, a Magic extraction of the cell alone added about 42 Ohm to each
group. The network is now drawn with straps along each row and its pins at the
row ends. The figures below come from ``signoff extract`` on the cell and
``python -m kiebit.extracted blocks/lna/inamp/inamp_network.toml --gain
A+C/B``, which solves the schematic and the extracted netlist with the kit's
models at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - R2 (A), drawn / extracted (Ohm)
     - 2R1 (B), drawn / extracted (Ohm)
     - Worst group
     - G2, drawn / extracted
   * - tt
     - 1165.5 / 1169.4
     - 604.4 / 606.4
     - +0.34 %
     - 4.85714 / 4.85721
   * - res high
     - 1326.5 / 1330.4
     - 687.8 / 689.9
     - +0.30 %
     - 4.85714 / 4.85720
   * - res low
     - 994.1 / 997.9
     - 515.4 / 517.5
     - +0.40 %
     - 4.85714 / 4.85722

Each group still reads 0.3 to 0.4 % over its bodies, against the 0.1 % that
the plan asks of the wiring, so that part is not met. Because R2 and 2R1 gain
nearly the same fraction, G2 moves by 0.0014 % only. The op-amps' sense
routes to the junctions come with the in-amp stage's layout.

Op-amp layout
-------------

The op-amp (lna_opamp) is the first block laid out. Its floorplan,
blocks/lna/lna_opamp.floorplan.toml, places the six primitive cells as they
were drawn and signed off, and ``kiebit.layout.block`` writes the Magic
script that adds the routes, vias and ports (see "Primitive library",
"Blocks"). The cell measures 132.6 um by 130.6 um (17,318 um2), and the
Miller capacitor takes 28 % of it.

.. list-table:: Instances of lna_opamp, origins in um
   :header-rows: 1
   :widths: 14 18 18 14 36

   * - Instance
     - Cell
     - Origin
     - Orientation
     - Place
   * - bias
     - opamp_bias
     - 0, 52
     - FS
     - bottom left, its tail and sink pins at the top, facing the pair
   * - pair
     - opamp_pair
     - 16, 56
     - N
     - above the bias mirror, its drain and gate pins on its top edge
   * - load
     - opamp_load
     - 0, 86
     - N
     - above the pair
   * - out
     - opamp_out
     - 52, 86
     - N
     - right of the loads, in its own N-well 6.7 um from theirs
   * - rz
     - opamp_rz
     - 52, 70
     - N
     - between the output device and the capacitor
   * - cc
     - opamp_cc
     - 52, 67
     - FS
     - bottom right, its bottom-plate pin at the top, under the output route

The non-inverting input and ibias leave on met4 at the left edge, and the
output and the inverting input on met4 at the right edge, which faces the
network in the in-amp stage. The inverting input crosses the output's route
on met3. vdd and vss are met5 straps along the top
and bottom edges, tied down by met4 stacks to the loads' and the output
device's sources and N+ rings, and to the bias mirror's source, the pair's
P+ ring and the dummies of rz and cc. The capacitor's dummy link lies between
two rows of its plates, so its route runs in that gap at 0.3 um, which keeps
1.415 um from the top plates (capm.11 asks 1.34 um). The nz route runs down
the capacitor's left edge on met4 beside the top-plate strap. Every via stack
carries its route's current at the kit's rating of a cut, and the widest
currents are 0.65 mA (two via3 cuts at the bias source) and 0.45 mA at the
output. ``signoff run signoff/lna.toml`` passes drc, lvs and pex on
lna_opamp, with 934 fF of extracted wiring.

The op-amp study runs on the extracted op-amp as well (``make opamp-study
OPAMP=build/extracted/lna_opamp.spice``, 16 corners in 185 s with 6 jobs).
The in-amp stage of the study then holds two extracted op-amps, and every
transistor is placed in its group by its model and nets. The schematic
figures are those of "Study" above. The sf and fs crossings keep at least
107 mV of headroom after extraction (fs, 85 C, 1.98 V, an op-amp's mirror
load), against 100 mV.

.. list-table:: The op-amp study on the schematic and on the extracted op-amp (schematic / extracted)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - GBW (MHz)
     - PM follower (deg)
     - PM differential (deg)
     - abs(T) at 1 MHz
     - Noise (nV/rtHz)
     - Least headroom (mV)
   * - tt
     - 163 / 146
     - 66.4 / 53.6
     - 85 / 82.5
     - 26.3 / 24
     - 5.54 / 5.96
     - 208 / 199
   * - ss_cold
     - 190 / 170
     - 68 / 52.9
     - 89.2 / 86.3
     - 29.1 / 26.5
     - 4.5 / 4.91
     - 212 / 202
   * - ss_hot
     - 130 / 118
     - 70 / 56.6
     - 88.3 / 85.8
     - 22.2 / 20.4
     - 6.66 / 7.09
     - 237 / 227
   * - ff_cold
     - 211 / 187
     - 63.5 / 51.1
     - 82.2 / 79.8
     - 31 / 28.2
     - 4.33 / 4.74
     - 183 / 173
   * - ff_hot_low
     - 140 / 126
     - 63.1 / 52.3
     - 83.3 / 81.2
     - 21.1 / 19.4
     - 6.49 / 6.93
     - 182 / 180
   * - ss_cold_rhigh
     - 176 / 159
     - 64.4 / 49.4
     - 93.4 / 90.4
     - 30.2 / 27.6
     - 4.44 / 4.84
     - 256 / 247
   * - ss_rlo_cold
     - 208 / 184
     - 64.6 / 50.9
     - 84.8 / 82.2
     - 29 / 26.4
     - 4.52 / 4.93
     - 170 / 161
   * - ss_rlo_hot
     - 153 / 136
     - 57.4 / 46.4
     - 81.2 / 79
     - 22.9 / 20.9
     - 6.7 / 7.13
     - 151 / 142

After extraction the follower margin is under the plan's 55 degrees at
ff_cold (51.1), ss_cold_rhigh (49.4) and ss_rlo_hot (46.4), and also at tt and
the other corners that the plan does not hold to it. The gain-bandwidth at
ss_hot (118 MHz) and the noise at ss_hot and ss_rlo_hot (7.09 and 7.13
nV/rtHz) are also just past the op-amp's targets of 120 MHz and 7 nV/rtHz.
We split the loss at tt by removing one kind of parasitic at a time from the
extracted netlist: the wiring's resistance alone costs 1.8 degrees (64.6
against 66.4), its capacitance 6.7 more and the junction capacitance of the
drawn diffusions (the schematic's devices have none) 4.3 more. Taking the
wiring capacitance off one net at a time gives back 2.9 degrees for d2, 1.7
for out, 1.5 for the tail, 1.4 for inm and 0.6 for d1. Most of it lies inside
the primitives (30 fF between d1 and d2 in the mirror load, 47 fF between out
and vss in the bias mirror), not in the block's routes. The extra noise comes
from the wiring's resistance (5.95 nV/rtHz with no capacitance at all).
Shorting the wiring of inm alone brings it to 5.78 nV/rtHz.

The nulling resistor was the compensation tried first. On the extracted
netlist, with only its length changed, the follower margin at ss_hot,
ff_cold, ss_cold_rhigh and ss_rlo_hot reads:

.. list-table:: Follower margin (deg) of the extracted op-amp against the nulling resistor's length
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Length (um)
     - ss_hot
     - ff_cold
     - ss_cold_rhigh
     - ss_rlo_hot
   * - 5.0
     - 53.6
     - 46.0
     - 57.2
     - 40.7
   * - 5.75
     - 55.8
     - 48.6
     - 55.6
     - 43.4
   * - 6.75 (drawn)
     - 56.6
     - 51.1
     - 49.4
     - 46.4
   * - 8.0
     - 53.3
     - 52.2
     - 38.0
     - 49.3
   * - 9.5
     - 44.1
     - 49.6
     - 24.9
     - 50.7

The resistor's corners move the nulling zero against a crossover that they
do not move, so a longer resistor helps the low-resistor corner and ruins the
high one, and no length holds all four. A larger Miller capacitor would lower
the crossover, but the gain-bandwidth and the loop gain at 1 MHz at ss_hot
are already at their targets. The follower margin therefore stays under 55
degrees after extraction. The locked pending list takes no new row, so
tests/test_opamp_extracted.py keeps the miss as a listed case: it extracts
the op-amp, runs the cm bench at the four corners and expects the margin to
be under 55 degrees somewhere. Bringing it back needs less capacitance inside the op-amp's
primitives (wider track spacing in the mirror load and the bias mirror) or
more current in the output stage. With the extracted in-amp stage in the
front end, the current step's overshoot fails the stability row.

Extracted wiring against a hand figure. The inp route runs left on met4 from
x = 30.92 um and the inm route right from x = 16.6 um, both 0.8 um wide and
0.6 um apart, so they run side by side over 14.32 um. The kit's Magic
extraction rules give met4 a sidewall coupling of 94.0 aF/um over the spacing
plus 0.57 um, which is 94.0 x 14.32 / (0.6 + 0.57) = 1.150 fF. The extracted
coupling between inm and inp is 2.495 fF in lna_opamp and 1.161 fF between ga
and gb in opamp_pair alone, so the routes add 1.334 fF, 16 % above the hand
figure. The rest comes from where inm's met4 crosses the met3 riser of inp
and its via pad (``signoff extract`` on both cells, summed with ``python -m
kiebit.wiring``).

In-amp stage layout
-------------------

The in-amp stage (lna_inamp) places the op-amp block twice, the n side
mirrored about the network's axis (x = 160.955 um), with the network between
them and the vcm2 replica and its step resistor under the network. Its
floorplan is blocks/lna/lna_inamp.floorplan.toml. The cell measures 329.7 um
by 244.1 um (80,466 um2), and ``signoff run signoff/lna.toml`` passes drc,
lvs and pex on it.

.. list-table:: Instances of lna_inamp, origins in um
   :header-rows: 1
   :widths: 16 22 18 14

   * - Instance
     - Cell
     - Origin
     - Orientation
   * - ampp
     - lna_opamp
     - 0, 0
     - N
   * - ampn
     - lna_opamp
     - 321.91, 0
     - FN
   * - network
     - inamp_network
     - 136, -15
     - N
   * - replica
     - inamp_replica
     - 150, -48
     - N
   * - step
     - inamp_step
     - 171, -50
     - FN

Each op-amp's output and inverting input leave its cell on the side that
faces the network. The output lands on the far end of its R2 group (pa or
nc), and the block's output port is taken from that same pin, so the route
from the op-amp is inside the loop and its resistance is not in the ratio.
The two ends of each junction (na and pb, nb and pc) are joined by a 4 um
met3 strap, and the inverting input reaches the middle of the strap by its own
met4 sense route, which carries no DC current. The inputs and bias currents
stay on the outer edges, vdd and vss join the op-amps' met5 straps across the
network, and a second vss strap under the replica carries the vss port.

The network's ratio is read as the loop sees it by ``python -m
kiebit.stagegain`` on the schematic and on the lna_inamp that ``signoff
extract`` writes. With the supplies at 0 V, a 50 mV source between the two
output devices' drains drives the network, the outputs are read at the
output ports and the junctions at the input devices' gates. The wiring adds
the same 0.33 % to R2 and to 2R1, so G2 moves by 0.003 % only, well inside
the 0.3 % that the plan allows, and the gain chain keeps the drawn ratio.

.. list-table:: The network at the sense nodes, drawn and extracted, 27 C
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Resistors
     - R2, p side (Ohm)
     - 2R1 (Ohm)
     - R2, n side (Ohm)
     - G2
   * - typical
     - 1164.98 / 1168.86
     - 604.06 / 606.07
     - 1164.98 / 1168.92
     - 4.85714 / 4.85730
   * - high
     - 1325.80 / 1329.68
     - 687.45 / 689.45
     - 1325.80 / 1329.74
     - 4.85714 / 4.85728
   * - low
     - 993.65 / 997.53
     - 515.23 / 517.23
     - 993.65 / 997.60
     - 4.85714 / 4.85733

The extracted capacitance of each mirrored pair of nets, summed over every
neighbour (``python -m kiebit.wiring build/extracted/lna_inamp.spice --cell
lna_inamp --mirrored``), stays within 0.9 % across the axis, against 2 %.
The op-amps' own nets (d1, d2, nz and the tail) match exactly, because the n
side is the same cell mirrored.

.. list-table:: Mirrored nets of lna_inamp after extraction
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pair
     - p side (fF)
     - n side (fF)
     - Apart
   * - fbp, fbn
     - 240.07
     - 242.01
     - 0.81 %
   * - outp, outn
     - 426.68
     - 423.08
     - 0.85 %
   * - inp, inn
     - 17.27
     - 17.27
     - 0.00 %
   * - ibiasp, ibiasn
     - 146.07
     - 146.07
     - 0.00 %

Not covered yet
---------------

Two stretch rows are unmet on the schematic: gain_tight (19.39 to 20.82
against 19.4 to 20.6) and flicker (37 to 48 kHz against 20 kHz). signoff
prints both as notes in every run, and the locked pending list takes no new
row for them. The psrr, cmrr and drift stretch rows have no bench yet. The
op-amp and the in-amp stage are laid out and extracted, but the front end
itself has no layout yet, so the rows still stand on the schematic, and the
wiring's share has to fit in the noise row's 11 %. With the extracted in-amp
stage in place of its schematic, the current step already fails the stability
row. The extracted op-amp's follower margin is under 55 degrees at three of
the four corners that the plan holds to it (see "Op-amp layout"). The transient
benches are timed on the schematic only. In one ``signoff sim`` of each bench
at the six corners on 8 cores, the step bench took 135 s, the sweep 120 s, the
two-tone 90 s, and the start-up bench took 78 s at ss_hot alone. Each bench's
time limit is four to six times its run at tt. The extracted block will be slower, so the
limits will be set again on the first extracted build.
