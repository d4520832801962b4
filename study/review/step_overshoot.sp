step_overshoot: study of the overshoot definition on an ideal macromodel follower, not a block

* two-stage Miller op-amp of ideal elements: 45 dB into the 1.9 kOhm network and
* 1 pF, gm_in/ccomp of 250 MHz, nulling resistor at 1/gm_out, and one extra
* stage-1 pole (fpole) placed for the phase margin of each case
.param two_pi = 6.283185307
.param gain_dc = 177.8
.param gbw = 250meg
.param ccomp = 1p
.param gm_in = {two_pi*gbw*ccomp}
.param gm_out = 4m
.param rload = 1.9k
.param cload = 1p
.param cnode = 0.1p
.param rstage = {gain_dc/(gm_in*gm_out*rload)}
.param fpole = 1g

.subckt opamp inp inn out
epole lag 0 inp inn 1
rpole lag slow 1k
cpole slow 0 {1/(two_pi*fpole*1k)}
gin 0 n1 slow 0 {-gm_in}
rstage n1 0 {rstage}
cnode n1 0 {cnode}
rzero n1 nz {1/gm_out}
ccomp nz out {ccomp}
gout out 0 n1 0 {gm_out}
rload out 0 {rload}
cload out 0 {cload}
.ends opamp

* follower with the 10 uA step into its output at 10 ns
xfollower 0 out out opamp
istep 0 out pulse(0 10u 10n 1p 1p 1 2)
bslope slope 0 v = ddt(v(out))

* open-loop copy for the phase margin
xopen drive 0 open opamp
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

* fpole for 45, 55 and 70 degrees
foreach pole 325.3meg 612.1meg 6.427g
  alterparam fpole = $pole
  reset

  ac dec 200 10k 10g
  let phase = 180 + cph(v(open)) * 180 / pi
  meas ac unity_hz when vdb(open) = 0 fall=1
  meas ac phase_margin_deg find phase at=unity_hz

  tran 1p 1u 0 5p
  let change = v(out) * 1e3
  meas tran final_change_mv find change at=1u
  meas tran first_peak_mv max change from=10n to=40n
  meas tran peak_s when v(slope) = 0 fall=1 td=10.001n
  meas tran after_peak_min_mv min change from=peak_s to=1u

  * locked row: overshoot over the final change
  let overshoot_locked_pct = (first_peak_mv - final_change_mv) / final_change_mv * 100
  * step bench rule: swing past the final value after the first peak, over that peak
  let overshoot_rule_pct = (final_change_mv - after_peak_min_mv) / first_peak_mv * 100
  print overshoot_locked_pct overshoot_rule_pct
end
.endc

.end
