# Cascade study

The thesis built its first LNA stage as a bipolar pair with diode loads and found that cascading such stages costs linear swing ("Radiation-hardened mixed ASICs design for space observatories", Chapter 11, "Linearity Issue from Cascaded Differential Pair with Diode Loads", Table 11.1). We repeat the comparison with the CMOS form of the stage at 1.8 V, to see how much of that finding carries over to our front end.

## Bench

Every stage uses one input pair, cascade_pair: nfet_01v8 units of one 8 um by 1 um finger, two units a side in the AB/BA pattern with a dummy unit at each row end. The diode-loaded stage has one cascade_load on each side, which is the same pair pattern with 1 um by 1 um fingers and both halves in parallel, drains and gates on vdd and sources on the output. A side therefore has a load of W/L 4 against the pair's 16. Square law would give a stage gain of sqrt(16/4) / (1 + eta), which is 1.70 with the loads' eta of 0.175 at tt, but the simulated gain is 1.856 (see "Operating point" below for why). The resistor-loaded stage has the same pair with cascade_res as its loads, two res_high_po bodies (w 1.41 um, l 13.9 um) in series a side, about 6.9 kOhm, pattern ABBA with a dummy body at each end. Its length was chosen so that the stage's gain at tt matches the three-stage chain's.

The subcircuits are rendered from the parameter sets in study/cascade with the library's own templates, so the library's characterised cells are left as they are. The rest of the bench is ideal, which is acceptable for a study of the stages' own transfer:

| part | value |
| --- | --- |
| tail current of every stage | 200 uA, ideal source |
| input common mode of every stage (vcm) | 1.0 V, ideal source |
| coupling capacitor, each side | 10 pF |
| bias resistor to vcm, each input | 100 kOhm |

The coupling is needed because a stage's output sits at 0.45 to 0.61 V over the corners, too low to bias the next pair's gates, the same headroom reason as in the amplifier. The 160 kHz corner of the coupling takes about 1.2 % off the gain of each link at 1 MHz. That loss is linear, and it is part of the measured gains of the two- and three-stage chains.

A fifth variant is the one diode-loaded stage with each load's bulk tied to its own source, as it would be in an isolated p-well. It is there to separate the loads' body effect from the other limits.

## Measurement

One source drives all five variants, and each variant's input is that source divided by the variant's nominal gain, so that all of them sweep about the same differential output. The sweep runs 17 points from 10 mV to 700 mV of nominal output (peak, differential) at 1 MHz. Each point is a transient with a 1 ns step over 14 periods, and the fundamental of input and output is taken by a Fourier integral over the last 4 periods (kiebit.measure). The small-signal gain is the gain at the 10 mV point. The 1 % point is the output amplitude at which the gain first differs from it by 1 % either way, interpolated linearly between the two sweep points around the crossing.

## Operating point

`python study/cascade/cascade.py --operating-point` runs an operating point and a 1 MHz ac analysis of the one-stage variant at each corner, and `make study` runs the same pass before its sweep. Levels are in volts and refer to one unit of each side. The last three columns are the stage gain from square law with the eta of the run, from the run's small-signal parameters (2 gm of the pair over 4 (gm + gmbs + gds) of the load units plus the pair's own gds), and from the ac analysis.

| corner | output | pair overdrive | pair vds | pair vdsat | load overdrive | eta | gm/ID pair | gm/ID load | square law | from gm | ac at 1 MHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.613 | 0.210 | 0.450 | 0.201 | 0.445 | 0.175 | 8.67 | 3.85 | 1.702 | 1.848 | 1.856 |
| ss_cold | 0.453 | 0.171 | 0.319 | 0.163 | 0.382 | 0.176 | 10.06 | 4.52 | 1.700 | 1.806 | 1.815 |
| ff_hot_low | 0.473 | 0.250 | 0.288 | 0.236 | 0.495 | 0.193 | 7.46 | 3.45 | 1.677 | 1.610 | 1.616 |

The gain from the small-signal parameters is within 0.6 % of the ac run at every corner, and the ac gain matches the sweep's small-signal gain below. Square law misses by 8 % at tt, in both directions over the corners. The pair and the loads carry the same current a side, so the gain is the ratio of their gm/ID over 1 + eta, and square law takes that ratio as sqrt(16/4) = 2. The run gives 2.25 at tt (8.67 against 3.85), because the loads run at twice the pair's overdrive, where their gm/ID falls further below the square-law value than the pair's. At ff_hot_low the pair's vds is only 52 mV above its vdsat, so its gds takes the gain below the square-law figure.

## Results

| variant | gain at tt | 1 % point at tt | gain at ss_cold | 1 % point at ss_cold | gain at ff_hot_low | 1 % point at ff_hot_low |
| --- | --- | --- | --- | --- | --- | --- |
| one diode-loaded stage | 1.856 | 207 mV | 1.815 | 134 mV | 1.615 | 63 mV |
| two diode-loaded stages | 3.298 | 180 mV | 3.165 | 115 mV | 2.497 | 52 mV |
| three diode-loaded stages | 5.863 | 173 mV | 5.519 | 111 mV | 3.860 | 50 mV |
| one res_high_po-loaded stage | 5.885 | 406 mV | 6.604 | 382 mV | 5.473 | 374 mV |
| one diode-loaded stage, loads' bulk on their sources | 2.177 | 278 mV | 2.160 | 205 mV | 2.096 | 142 mV |

Every variant's gain falls at its 1 % point, and none rises. Amplitudes are peak differential output.

The thesis's Table 11.1, measured at 3.3 V with 2 mA a stage, reads as follows beside ours at tt:

| | thesis, one stage (three diodes) | thesis, three stages (two diodes each) | here, one stage | here, three stages |
| --- | --- | --- | --- | --- |
| gain | 2.97 V/V | 7.57 V/V | 1.86 V/V | 5.86 V/V |
| linear output | ±594 mV | ±227 mV | 207 mV | 173 mV |
| three stages over one | | 0.38 | | 0.84 |

The thesis does not state the deviation behind its "dynamic range", so the comparison is of the ratios rather than of the amplitudes.

## Why the thesis's mechanism is absent

In the bipolar chain each stage's output is the next stage's base, so the diode current of a branch is its collector current plus the next stage's base current. At a large signal the base current rises in exactly the branch whose collector current falls, the diode current is no longer the collector current, and the gain of eq. 11.5 fails. The thesis traces the loss of swing in the three-stage amplifier to this effect.

A MOSFET gate draws no DC current, and here the coupling capacitor would block one anyway. The only current that the next stage takes from a diode branch is the charge of its gate capacitance through the coupling, which is linear and only divides the gain. So the three-stage chain keeps 84 % of one stage's swing at tt, 83 % at ss_cold and 79 % at ff_hot_low, where the thesis's kept 38 %.

## What limits the CMOS chain

The remaining loss in the chain is what one would expect from stages whose deviation grows as the square of their own amplitude. The stages ahead of the last see 1/1.86 and 1/3.3 of the output, so they add 0.29 and 0.09 of the last stage's deviation. The chain reaches 1 % at 1/sqrt(1.38), or 0.85, of one stage's amplitude, against 0.84 measured.

The swing of one stage is limited by three things. The overdrive, eta and margin figures below are those of the operating-point table above.

- The pair and its loads cannot share an inversion level. The gain is set by a W/L ratio of (A (1 + eta))^2, so the loads run at about twice the pair's effective overdrive (0.445 V against 0.210 V at tt). Square law would cancel between them, but mobility degradation and velocity saturation act more on the loads, and the cancellation that makes a bipolar diode stage linear is only partial.
- The loads' sources are the outputs and their bulk is ground, so their threshold moves with the signal (eta is 0.175 at tt). With the bulk on the sources the stage's 1 % point rises from 207 mV to 278 mV at tt, although part of that gain comes from the higher output level, since the loads then need less gate-source voltage.
- The supply leaves little drain-source margin for the pair. At 1.62 V the output sits at 0.45 to 0.47 V, and with vcm at 1.0 V the pair keeps 0.32 V of drain-source voltage over 0.16 V of saturation voltage at ss_cold, and 0.29 V over 0.24 V at ff_hot_low. The margin at ff_hot_low is gone after about 50 mV of single-ended swing, so that corner has the smallest 1 % point and the lowest gain. A larger load overdrive would help the first limit and hurt this one.

The resistor-loaded stage keeps 2.3 times the three-stage chain's swing at tt at the same gain, and more at the other two corners. Its gain is gm times a res_high_po resistance, however, so it follows the pair's gm over process and temperature (5.47 to 6.60). The diode chain's gain holds within 6 % between tt and ss_cold, where the device ratio sets it, and falls at ff_hot_low only because the pair runs out of drain-source margin at a fixed vcm. The resistor-loaded stage also drops about 0.68 V across its loads for a gain of 5.9, which is why the amplifier does not take a larger gain from such a stage (kiebit front end: architecture, "In-amp stage").

## Run

`make study` runs study/cascade/cascade.py, which first runs the operating-point pass of each corner (build/study/cascade/operating_point.md), then writes one sweep deck per corner from study/cascade/cascade.sp, runs each in batch ngspice with one thread and prints the results table above (also written to build/study/cascade/table.md). Each deck loads the combined sky130 library once for its corner and runs the whole sweep with alterparam and reset. The corners are read from the lock's lna limits: tt, ss_cold (ss, 1.62 V, -40 C) and ff_hot_low (ff, 1.62 V, 85 C). ff_cold was not run, because it sets the res and cap corners, which this bench does not load, and because it has the most supply of the lock's corners. The runs of different corners go in parallel on at most three cores (`STUDY_JOBS`, default 3).

The results table comes from `make study STUDY_JOBS=2`, which took 6 min 32 s of wall time (about 3 min 20 s for each corner), and a later run of the script with three jobs after the operating-point pass was added printed the same table in 3 min 38 s. The operating-point table comes from that later run, and `--operating-point` alone takes about 16 s for the three corners. The sweep is not part of `make test` or CI. The tests run the operating-point pass at tt and hold the gain from the small-signal parameters within 2 % of the ac run.
