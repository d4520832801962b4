Design review
=============

Before any design work the front-end plan was read three times, each pass
looking for one kind of failure: ordinary operation, limits and mode changes,
and budgets. Each pass worked its cases with short ngspice runs or hand
numbers. Every finding changed the plan, and no requirement was eased. A second
reading later added C1 and C2, and the hand analysis added H1 and H2. When a
transistor sketch of the op-amp moved gain into stage 1, one more reading of
that revision added D1 to D4. The table keeps each finding next to the test or
run that will show that the fix holds. Where that test belongs to a part that is
not built yet, the part is named, and the status gives the pending row that
keeps the finding open. The block-layout findings L1 to L5 came from a
review of the layout part of the plan, after the primitives of the front end
were first built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 22 12

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - R1
     - high
     - An interdigitated pair drawn ABAB has its A centroid at (n - 1)p and
       its B centroid at np, one finger pitch apart (1.28 um at L = 1 um) for
       any finger count, so the library cell fails the centroid invariant.
     - The interdigitated pair uses a mirrored order (ABBA ABBA or ABAB BABA)
       with an even finger count, and the parameter-set validator refuses any
       pattern whose group centroids differ.
     - A unit test of the validator with ABAB refused, and the centroid check
       on the built interdigitated pair (pair_id_nfet).
     - Closed. The validator's unit test refuses ABAB, AB/AB and AABB. The
       interdigitated pair pair_id_nfet is drawn ABBAABBA, the centroid check
       in ``make test`` finds its A and B centroids 0.0 nm apart, and the row
       pair_id_offset is met at all three corners.
   * - R2
     - high
     - The survey's .noise drove +1 on inp and -1 on inn and so printed half
       the differential input noise (2.18 nV/rtHz against 4.36 at ss, 85 C,
       1.62 V). A stage of nfet_01v8 devices alone then misses the 4 nV/rtHz
       row, at 3.8 to 5.1 nV/rtHz over corners.
     - The survey drives one differential source, and so does every bench.
       The input pair and its loads are nfet_01v8_lvt (1.8 to 2.6 nV/rtHz),
       and the hand analysis compares the pair's noise with
       2 * 4kT * gamma / gm to catch a factor of 2.
     - The analysis's noise comparison with a second simulation, and the
       amplifier's noise bench at every corner after extraction.
     - The analysis's noise test is written. Its gamma was fitted to a .noise
       run of the same device, so it compares with a second simulation, not
       with a hand calculation. Driven from one differential source, the
       80 x 10/1 lvt pair at 1 mA reads 1.828 nV/rtHz at 10 MHz against
       1.812 from 2 * 4kT * gamma / gm. The same deck driven +1 on inp and -1
       on inn reads 0.914 nV/rtHz, and the test requires that comparison to
       fail. The amplifier's noise bench drives one differential source and
       reads 2.44 to 3.54 nV/rtHz on the schematic (``signoff run
       signoff/lna.toml``). At tt its pair term of 1.91 nV/rtHz compares with
       1.84 from 2 * 4kT * gamma / gm1 ("Front end (lna)", "Noise"). The row
       after extraction waits for the layout (lna:spec:noise).
   * - R3
     - high
     - The op-amp noise line held only the input pair's thermal noise. With
       the mirrors' 1/f noise, R2 and both Rb, the total at ss_hot came to
       5.4 nV/rtHz against 4.0.
     - Each op-amp is budgeted from a .noise run with its mirrors (5 nV/rtHz
       or less), its input pair is nfet_01v8_lvt, and the budget carries R2
       and both Rb, for a total of 3.4 nV/rtHz.
     - The op-amp's .noise run at 85 C, recorded in the design document, and
       the noise row after extraction.
     - The op-amp's line is now 7 nV/rtHz (D2). The noise bench of
       ``make opamp-study`` reads 6.49 to 6.70 nV/rtHz at the three 85 C
       corners ("Front end (lna)", "Study"). In the whole block the two
       op-amps add 2.13 to 2.16 nV/rtHz at the input at 85 C against the
       budget's 2.4, and the total is 3.54 nV/rtHz on the schematic. The row
       after extraction waits for the layout (lna:spec:noise).
   * - R4
     - medium
     - For common mode each op-amp is a follower through R2 (beta = 1), not a
       loop with beta = 0.16. Macromodels that met the differential target had
       24 to 52 degrees there, and 8 degrees at ss, 85 C with res low, where
       the nulling resistor falls below 1/gm.
     - 55 degrees as a follower at ss_hot, ff_cold and the res-low crossing,
       the nulling resistor sized at the lowest res corner, and a binding
       stability row of at most 20 % overshoot after differential and
       common-mode steps.
     - The amplifier's step bench and the stability row at every corner, with
       the overshoot taken as C1 describes.
     - Met on the schematic. The lock's sixth corner, ss_cold_rhigh, first
       gave 48.8 degrees as a follower and 25.8 % on the step bench, because
       high resistors put the nulling zero far below the crossover. With the
       nulling resistor shortened from 8.0 to 6.75 um the cm bench of
       ``make opamp-study`` reads 57.4 to 70.0 degrees at the eight corners
       it runs, the least at ss with res low at 85 C, where the resistor
       (800 Ohm) still sits above 1/gm of the output device (287 Ohm). The
       step bench reads 3.3 to 14.2 % at the six corners and at most 14.5 %
       at six crossings ("Front end (lna)", "Design record"). On the
       extracted op-amp the follower margin falls to 46.4 to 56.6 degrees
       (51.1 at ff_cold, 49.4 at ss_cold_rhigh, 46.4 at ss_rlo_hot), and no
       length of the nulling resistor from 5.0 to 9.5 um holds all four
       corners ("Front end (lna)", "Op-amp layout"). The miss is kept as a
       listed case in tests/test_opamp_extracted.py. With the extracted
       in-amp stage the current step fails the row (lna:spec:stability).
   * - R5
     - medium
     - The gain chain took abs(T/(1 + T)) as 0.95 to 0.98. With T of 20 to 40
       at -80 degrees it is 0.99, so the gain sat about 4 % high (21.3 against
       the row's maximum of 21.6 at the fs, 85 C, 1.98 V crossing).
     - The chain uses the complex loop gain, and G2 is set for a gain of 20.0
       at tt.
     - The gain row at every corner and at the crossings.
     - The hand analysis computes abs(T/(1 + T)) from the complex T (0.990,
       0.994 and 0.995 for abs(T) of 20, 30 and 40 at -80 degrees). The built
       op-amp has abs(T) of 21 to 31 at 1 MHz but at -43 to -57 degrees, so
       ``make opamp-study`` reads G2 at 0.971 to 0.980 of 1 + R2/R1 (D3).
       The gain row reads 19.39 to 20.82 on the schematic at the lock's
       corners, and the stage bench of ``make lna-study`` reads 19.43 to 20.72
       at the crossings. The row after extraction waits for the layout
       (lna:spec:gain).
   * - R6
     - medium
     - The W0p68L0p68 pnp unit puts delta-VBE 4 to 13 % above (kT/q) ln 8 at
       0.1 to 5 uA, so the pnp_array row fails at every corner.
     - The array uses W3p40L3p40 units (1.2 to 1.7 %) at 5 uA or less.
     - The pnp array's bench and its row at every corner.
     - Closed. pnp_array is drawn with W3p40L3p40 units, the parameter set
       refuses W0p68L0p68, and the row pnp_dvbe reads 1.0123, 1.0122 and
       1.0129 at tt, ss_cold and ff_hot (1 uA into each emitter) in the
       library's sign-off run.
   * - R7
     - medium
     - An nfet_01v8 op-amp input with vcm2 at 1.0 V leaves 0.18 to 0.22 V on
       the tail at ss_cold, which is triode with a resistor-derived vcm2 at ss,
       -40 C, res low. A pfet_01v8_lvt input with vcm2 near 0.55 V goes into
       triode at ff_hot_low.
     - An nfet_01v8_lvt input with pfet_01v8_lvt mirror loads, vcm2 from a
       replica of the input device plus about 0.25 V, and 100 mV of margin on
       every device at every corner and crossing.
     - A headroom test of the op-amp schematic at every corner and crossing.
     - Closed for the in-amp stage. The stage bench of ``make opamp-study``
       runs the headroom check (``kiebit.headroom``) on every transistor of
       both op-amps and the replica. The least margin is 151 mV over the seven
       corners and 108 mV over the sf and fs crossings (the mirror load's
       output side at fs, 85 C, 1.98 V). ``make lna-study`` runs the same
       check on every transistor of the whole block but the stage-1 loads,
       which are diodes. Its least margin is 109 mV at the lock's corners and
       crossings (the same mirror load), and 132 mV for stage 1 and the bias
       (D1).
   * - R8
     - medium
     - The op-amp table asked for 60 dB of DC gain, but with the 1.9 kOhm
       network as load it reaches 37 to 49 dB, so T at 1 MHz is 11 at
       L = 0.5 um. An 800/1 input with its well on vdd gives 1.08 pF and a
       divider of 0.89.
     - The 60 dB target is dropped. The table asks for abs(T) of 20 at 1 MHz
       with lengths of 1 um or more, and at most 0.4 pF of input capacitance.
     - The op-amp's loop-gain run, recorded in the design document, and the
       gain row.
     - ``make opamp-study`` reads abs(T) at 1 MHz of 21.0 to 30.9 and a DC
       gain of 44 to 48 dB with the network as load, 64 to 69 fF at the
       input and 126 to 137 fF of input-device gate. The mirror loads are
       1.5 um long, but the input pair is 0.35 um, shorter than the finding
       asked, to hold its gate under 150 fF at the gm that the noise needs.
       In the whole block the divider Cc/(Cc + Cin) reads 0.990 to 0.992,
       and the gain row is met on the schematic (lna:spec:gain for the
       extracted netlist).
   * - R9
     - medium, stretch
     - Rb's noise current flows into Cc, so the total input noise rises as 1/f
       and meets the white floor near 220 kHz. A flicker bench on total noise
       prints about 220 kHz against 20 kHz, and the budget carried 0.45 nV/rtHz
       for one side where both sides give 0.67.
     - The flicker figure comes from the MOSFETs' 1/f terms alone, the Rb
       term is printed as rb_1m_nv, and the budget carries both sides.
     - The amplifier's noise bench with its three figures (en_1m_nv,
       flicker_corner_khz, rb_1m_nv).
     - The noise bench prints all three, the last two from the spectrum's
       per-device terms (``kiebit.noise``): the MOSFETs' 1/f corner is 37 to
       48 kHz against the stretch row's 20 kHz, and rb_1m_nv 0.41 to 0.52
       nV/rtHz. At tt the Rb term reads 0.457 against 0.455 from
       sqrt(4kT/Rb)/(2 pi f Cc) over the gain to the op-amp inputs. The
       flicker row is unmet. It is a stretch row, which signoff prints as a
       note in every run, and the locked pending list takes no new row for
       it.
   * - R10
     - medium, stretch
     - The area line counted capacitor plates only. At the generators' pitch
       with dummy rings the passives alone take 0.033 mm2, so the block lands
       at 0.05 to 0.06 mm2 against the 0.05 mm2 stretch row.
     - Area is budgeted at the generators' pitch, and the area row is marked
       at risk.
     - The area figure (lna.area_um2) of every sign-off run of the amplifier's
       layout.
     - Not built yet (plan:lna:layout). The area row is a stretch row.
   * - C1
     - high
     - The stability row divides the overshoot by the final change. Under the
       10 uA step into both outputs each op-amp is a follower with a
       closed-loop output resistance near 1.9 kOhm / 178 = 11 Ohm, so the
       output ends only about 0.1 mV from where it started. In the 0.6 ns that
       a 250 MHz loop takes to answer, the 10 uA charges the 1 pF by 1 to 3 mV,
       which is over 1000 % of the final change at any phase margin. After the
       2 mV input step, Cc and Rb bring the output back to zero within about
       100 us, so the final change is nil there too.
     - The step bench defines the figure per step. For the current step the
       overshoot is the swing past the final value after the first peak, over
       that peak. For the input step the final value is taken 0.2 us after the
       step. The row stays at 20 %.
     - study/review/step_overshoot.sp, a macromodel follower with the 10 uA
       step. At 45.0, 55.0 and 70.0 degrees it prints a final change of
       0.106 mV, first peaks of 2.05, 1.96 and 1.76 mV, an overshoot of
       1828, 1748 and 1560 % by the locked definition, and 25.1, 13.5 and
       0.94 % by the bench's rule. The amplifier's step bench applies the
       rule.
     - Met on the schematic. The step bench (``kiebit.transient step``)
       reads 3.3 to 14.2 % after the current step and 0.53 to 0.95 % after
       the input step at the six corners. ``tests/test_transient.py`` holds
       the input rule to a second-order step and the current rule to a
       damped ringing of known trough, both in closed form, within 1 %. With
       the extracted in-amp stage the current step fails the row
       (lna:spec:stability).
   * - C2
     - medium
     - The plan does not say which stage-1 drain feeds which op-amp. The
       drain of the input device on inp falls as inp rises, so wired straight
       through, outp falls when inp rises and the differential gain is -20. A
       gain_1m that takes the magnitude reads 20 and passes every row.
     - outp rises with inp, so the stage-1 drains are crossed to the
       op-amps. ac.gain_1m is the magnitude with the sign of the real part of
       (outp - outn)/(inp - inn), so that an inverted block reads -20 and
       fails the gain row (18.4 to 21.6).
     - The amplifier's ac bench, through the gain row at every corner.
     - Closed on the schematic. The ac bench reads +19.39 to +20.82, and
       ``tests/test_lna_benches.py`` runs the same bench on a copy of the
       netlist with the stage-1 drains wired straight through, which reads
       a negative gain.
   * - D1
     - high
     - At ss, -40 C, 1.62 V the survey's 10/2 pfet bleeds need their gate
       79 mV below ground to carry 65 %. Fed from a real nfet mirror the bleed
       falls to 40 %, A1 to 3.45 and the chain to 16.3 V/V against 18.4.
     - The bleeds are sized for headroom, with a source-gate voltage of at
       most about 1.35 V at that corner (W/L near 200 at L = 4 um gave A1 of
       4.12 to 4.55), and the bleed gate is in the headroom check.
     - The headroom check of the block's schematic at every corner and
       crossing, and the gain row.
     - Met on the schematic. The bleeds are 64 units of two 8/4 fingers a
       side (W/L 256). Their source-gate voltage is 1.38 V at that corner,
       over the finding's "about 1.35 V", but that figure stood for 100 mV of
       headroom on the nfet that sinks the pfet array's reference, and that
       device keeps 159 mV there and 132 mV at sf, -40 C, 1.62 V
       (``make lna-study``). A1 is 4.11 to 4.42 over the lock's corners with
       a bleed share of 0.65 to 0.67, and the gain row is met on the
       schematic (lna:spec:gain for the extracted netlist).
   * - D2
     - high
     - With R2 of 1.1 kOhm the op-amp sketch gives 51.6 degrees as a follower
       at ss_hot and 47.5 at the res-low crossing (19.6 % overshoot). A lead
       capacitor across R2 leaves the network's pole below its zero and buys
       1 to 5 degrees.
     - No lead capacitor. The margin comes from the op-amp: a larger Miller
       capacitor (the gain-bandwidth line is 120 MHz), output-stage current
       and gm/ID, the mirror's pole, and the nulling resistor sized at res
       low. The noise line goes to 7 nV/rtHz to pay for it.
     - The follower margin of the op-amp study at ss_hot, ff_cold and the
       res-low crossing, and the stability row.
     - Met in the study and on the schematic. With the nulling resistor at
       6.75 um ``make opamp-study`` reads 70.0 degrees at ss_hot, 63.5 at
       ff_cold, 64.4 at ss_cold_rhigh and 57.4 at ss with res low at 85 C,
       with 130 MHz of gain-bandwidth at ss_hot and 0.66 mA an op-amp
       ("Front end (lna)", "Study"). The stability row is met on the
       schematic, at most 14.2 %. With the extracted in-amp stage the
       current step fails the row (lna:spec:stability).
   * - D3
     - medium
     - The chain centred G2 at tt, where A1 is 4.485, so ff_cold sits 5.5 %
       low. With the real bleed A1 spans 4.12 to 4.55 and the chain reaches
       18.41 V/V at ss_cold, and the tail's shortfall takes it to 18.15.
     - G2 is set at the middle of A1's spread with the real bleed and tail
       (about 4.85). The bleeds and the tail are copies from one mirror array
       at matched drain voltages, and their ratio has its own budget line.
     - The gain row at every corner and the crossings, and the hand
       comparison of the chain.
     - Partly done. G2 reads 4.718 to 4.779 in the block, and the load
       width puts the gain's middle at 20.1 (19.39 to 20.82). The bleeds and
       the tail's reference are copies from one pfet array, but the tail
       mirror's output sits at 0.33 to 0.44 V against its diode's 0.70 V and
       delivers 1.6 to 5.1 % under its ratio. A replica of the input device
       that held the two drains equal took that error within 0.3 %, but it
       widened the gain's spread from 7.4 to 8.6 %, because the shortfall is
       largest where A1 is lowest, and it kept only 88 mV of headroom at sf,
       85 C, 1.62 V, so the design keeps the plain diode ("Front end (lna)",
       "Stage-1 design record"). Under mismatch the ratio spreads by 1.1 %
       (one sigma, 30 samples). At tt the chain from the operating point
       gives 20.32 against 20.36 (``tests/test_lna_study.py``). The row after
       extraction waits for the layout (lna:spec:gain).
   * - D4
     - low
     - The noise line called the survey's 2.55 nV/rtHz a figure with ideal
       bleeds, but it holds the 10/2 bleeds' noise. Headroom-sized 4 um bleeds
       give 2.60.
     - The line is relabelled and carries 2.6 nV/rtHz from the 4 um run.
     - The noise row after extraction.
     - Stage 1 with its 4 um bleeds reads 2.67 nV/rtHz at ss_hot and 2.65 at
       ff_hot_low on the schematic against the 2.6 line, the bleeds' own
       share being 0.88. The whole block reads 3.54 against the budget's 3.7
       ("Front end (lna)", "Noise"). The row after extraction waits for the
       layout (lna:spec:noise).
   * - H1
     - medium
     - The hand analysis finds the plan's square-law A1 off at the planned
       sizing. With 80 fingers of 10/1 a side at 1 mA the pair sits at gm/ID
       of 16.7 and the loads at 8.8, so the square law gives 4.29 where the
       survey's lvt stage with half bleed reads 3.24 at tt.
     - The amplifier is sized from the gm/ID form
       A1 = (gm/ID)1 I1 / ((gm/ID)L IL (1 + eta)), with gm/ID from device
       runs, and the square law is kept for strong inversion only.
     - The hand analysis's A1 test against ngspice (2.856 hand, 2.765
       simulated, on a deck where both devices are in strong inversion), and
       the amplifier's gain row.
     - Closed on the schematic. Stage 1 was sized from the gm/ID form with
       gm/ID from the operating point (pair 17.0, loads 9.8, eta 0.11 at tt),
       which gives A1 = 4.31 against 4.32 from the ac run
       (``tests/test_lna_study.py``, within 3 %). The row after extraction
       waits for the layout (lna:spec:gain).
   * - H2
     - medium
     - With the gamma that the kit's nfet_01v8_lvt model shows (1.65 at tt,
       1.8 at ss and 85 C), the hand estimate of stage 1 at 1 mA a side is
       2.47 nV/rtHz at 85 C, loads included and bleeds left out, against the
       budget's 2.3 nV/rtHz line.
     - Settled at 0.95 mA a side (a tail of 50 units, 1.90 mA at tt). The
       pair and loads read 2.53 nV/rtHz at ss_hot on the schematic, near the
       hand estimate, and the bleeds add 0.88. A tail of 56 units (1.09 mA a
       side) took the block from 3.54 to 3.48 nV/rtHz for 0.23 mA more, so
       the current stays where it is and the noise row keeps 11 % ("Front end
       (lna)", "Noise").
     - The amplifier's noise row after extraction, at every corner.
     - Met on the schematic (2.44 to 3.54 nV/rtHz). The row after extraction
       waits for the layout (lna:spec:noise).
   * - L1
     - high
     - The inamp_network cell had all six pins between y = 1.6 and 38.5 um
       of a 195 um cell, and a Magic extraction of the cell alone added
       about 42 Ohm to each group (R2 1157 to 1199 Ohm, 2R1 600 to 642 Ohm),
       so G2 fell from 4.857 to 4.734.
     - Straps along every row and pins at the row ends, the extracted ratio in
       the gain chain, and the wiring's corner term on its own line.
     - ``python -m kiebit.extracted`` on the network that ``signoff extract``
       writes, at tt and both resistor corners, and the gain row after
       extraction.
     - Partly closed. The res array straps each row of a parallel array and
       puts its pins at the row ends, and in lna_inamp each op-amp's
       inverting input reaches the middle of its junction's strap by its own
       sense route. Read at the sense nodes of the extracted lna_inamp
       (``python -m kiebit.stagegain``), R2 and 2R1 each gain 0.33 % and G2
       reads 4.85730 against 4.85714 drawn at typical resistors (+0.003 %,
       +0.004 % at most over the resistor corners), so the gain chain keeps
       the drawn ratio. The plan's 0.1 % a group is still missed, and
       tests/test_extracted.py keeps that case as a listed miss. The gain
       row after extraction waits for the front end's layout.
   * - L2
     - medium
     - Every pin of the 17 block primitives was a 0.2 um square over a 0.4 um
       met2 bus, so a route landed through one via cut (about 0.48 mA),
       while the stage-1 tail and pair source carry 1.9 to 2.0 mA.
     - Pads sized for each pin's current with at least ceil(I / 0.48 mA)
       cuts at every layer change, a block generator that refuses a route
       with fewer, and the headroom check on the extracted stage 1.
     - The pin check (``kiebit.checks.pins``) on every built primitive, the
       pin-current check (``make pin-currents``), and later the block
       generator's test and the extracted headroom check.
     - Partly closed. The sets name their pins' currents from the
       schematic's operating point, the largest over the six corners
       (``make pin-currents``, 1.95 mA at the stage-1 tail and pair source).
       Each signal pin is a met3 pad with at least the cuts that its current
       needs at the kit's rating of each via (0.29 mA for via1, 0.48 mA for
       via2), and tracks and lanes are widened for the current. The pin
       check counts the cuts in every built GDS. The block generator
       (``kiebit.layout.block``) sizes every via stack it adds for the
       route's current and refuses a route that lands on a pin with fewer
       cuts than that current needs, or that is narrower than it needs
       (tests/test_block.py, one case just past the via1 rating and one at
       it). The headroom check on the extracted stage 1 waits for the front
       end's layout.
   * - L3
     - medium
     - The stage-1 pair had ga on its bottom edge and gb on its top edge,
       26.5 um apart in route length, and the block's port pairs could not
       be mirrored.
     - Port pairs symmetric about the block's axis, and the pair generator
       puts matched pins at mirror positions on one edge.
     - A unit test of the pair's pins (tests/test_layout.py), and the
       extracted capacitance of each mirrored pair of nets in the design
       document.
     - Partly closed. The pair's da, db, ga and gb pads sit in one row along
       its top edge, A on the left and B at the mirror positions, with s on
       the axis. In the extracted lna_inamp the mirrored nets stay within
       0.9 % of each other (fbp 240.07 and fbn 242.01 fF, outp 426.68 and
       outn 423.08 fF, inp and inn 17.27 fF each; ``python -m kiebit.wiring
       --mirrored``). The front end's own pairs wait for its layout.
   * - L4
     - medium
     - A transient of about the block's size took 32 ms a time point, so
       the transient benches on the extracted block take about 120
       core-minutes.
     - Each transient bench timed on the first extracted build, with its own
       time limit.
     - The timing of each bench on the extracted block, and a clean-clone CI
       under 60 minutes.
     - Open until the front end is extracted. The 17 primitive cells and
       the two blocks add about a minute of drc, lvs and extraction to
       ``signoff run signoff/lna.toml``. The op-amp study on the extracted
       op-amp (9,509 R and 132 C elements) ran its eight full corners and
       eight crossings in 185 s on 6 jobs.
   * - L5
     - low
     - The passives take 49,900 um2 of the 50,000 um2 area row.
     - The area row is printed unmet with the figure reached.
     - The area figure of every sign-off run once the block is laid out.
     - Open. The 17 primitive cells as now drawn (strips and pads included)
       measure about 80,000 um2, 90,000 um2 with the op-amp's six counted
       twice. Laid out, lna_opamp measures 17,318 um2 and lna_inamp
       80,466 um2 (``signoff run signoff/lna.toml``).

Overshoot definition (C1)
-------------------------

The study deck stands in for one op-amp of the in-amp stage as a follower. It
is a two-stage Miller macromodel of ideal elements: 45 dB of DC gain with the
1.9 kOhm network and 1 pF on its output, gm/Cc of 250 MHz, a nulling resistor
of 1/gm of the output stage (4 mS), and one extra pole in the first stage that
is placed for each phase margin. The deck measures the phase margin on an
open-loop copy, then steps 10 uA into the follower's output and reads the
output for 1 us.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Phase margin (degrees)
     - Extra pole (MHz)
     - Final change (mV)
     - First peak (mV)
     - Overshoot, locked definition (%)
     - Overshoot, step bench rule (%)
   * - 45.0
     - 325
     - 0.106
     - 2.05
     - 1828
     - 25.1
   * - 55.0
     - 612
     - 0.106
     - 1.96
     - 1748
     - 13.5
   * - 70.0
     - 6430
     - 0.106
     - 1.76
     - 1560
     - 0.94

The final change and the first peak hardly move with the phase margin, so the
locked definition reads 1560 to 1828 % for every case. The rule of the step
bench follows the ringing instead. In this macromodel it passes the plan's
55 degree target and fails at 45 degrees. Note that the locked row's own description
still reads "over the final change", because the lock is not edited.

Output polarity (C2)
--------------------

Stage 1 inverts, because the drain of the input device on inp falls as inp
rises. Each op-amp is a non-inverting amplifier, so that drain must feed the
op-amp that drives outn, and the drain of the device on inn the one that drives
outp. With the sign kept in
gain_1m, a block wired the other way prints about -20 and fails the gain row at
every corner.
