cubic: memoryless cubic of gain 20 under the sweep and two-tone drives of the front-end benches

* out = a1 in + a3 in^3, with the cube written as a product because ngspice's ^ takes the magnitude of a negative base
.param a1=20 a3=-1300

* amplitude sweep, with the output peak in volts set by level
vin in mid dc 0 ac 1
bsweep mid 0 v = v(level) / a1 * sin(6.283185307179586e6 * time)
bout out 0 v = a1 * v(in) + a3 * v(in) * v(in) * v(in)
vlevel level 0 pwl(0 5m 3u 5m 3.001u 12.5m 6u 12.5m 6.001u 25m 9u 25m 9.001u 50m
+ 12u 50m 12.001u 100m 15u 100m 15.001u 150m 18u 150m 18.001u 202.5m 21u 202.5m)

* two tones of 100 mV peak each at the output
btones tin 0 v = 0.1 / a1 * (sin(6.283185307179586e6 * time) + sin(6.911503837897545e6 * time))
btout tout 0 v = a1 * v(tin) + a3 * v(tin) * v(tin) * v(tin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 1meg 1meg
let gain_ss = mag(v(out)) / mag(v(in))
wrdata sweep_ac.txt gain_ss

tran 10n 21u 0 10n
let vid = v(in)
let vod = v(out)
let lev = v(level)
wrdata sweep.txt vid vod lev

tran 10n 12u 0 10n
let vid = v(tin)
let vod = v(tout)
wrdata twotone.txt vid vod
.endc

.end
