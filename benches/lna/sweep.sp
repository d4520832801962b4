sweep: largest deviation of the gain at 1 MHz from its small-signal value, 10 mVpp to 400 mVpp of differential output

* one source holds the input common mode at 1.0 V and gives the differential input;
* vin carries the ac drive, bsig the transient sine, whose peak is scale * level
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp mid dc 0 ac 1
bsig mid inn v = v(scale) * v(level) * sin(6.283185307179586e6 * time)
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

* level: the output's peak in volts, three periods each of 10, 25, 50, 100, 200, 300 and 405 mVpp,
* stepped in 1 ns at zero crossings of the sine; scale is set to 1 / the ac gain below
vscale scale 0 dc 0.05
vlevel level 0 pwl(0 5m 3u 5m 3.001u 12.5m 6u 12.5m 6.001u 25m 9u 25m 9.001u 50m
+ 12u 50m 12.001u 100m 15u 100m 15.001u 150m 18u 150m 18.001u 202.5m 21u 202.5m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain at 1 MHz, the reference of the deviation
ac lin 1 1meg 1meg
let gain_ss = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
wrdata sweep_ac.txt gain_ss
let scale_v = 1 / gain_ss
alter vscale = scale_v

* every level in one transient from the operating point, where the coupling has settled
tran 10n 21u 0 10n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let lev = v(level)
wrdata sweep.txt vid vod lev
.endc

.end
