twotone: third-order intermodulation with tones at 1.0 and 1.1 MHz, 400 mVpp of differential output at the peaks

* one source holds the input common mode at 1.0 V and gives the differential input;
* two equal tones of 200 mVpp each at the output, so the sum peaks at 400 mVpp
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp mid dc 0 ac 1
bsig mid inn v = v(scale) * 0.1 * (sin(6.283185307179586e6 * time) + sin(6.911503837897545e6 * time))
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p
vscale scale 0 dc 0.05

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input scaled by the small-signal gain at 1 MHz
ac lin 1 1meg 1meg
let gain_ss = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let scale_v = 1 / gain_ss
alter vscale = scale_v

* 2 us to settle, then one common period of both tones (10 us)
tran 10n 12u 0 10n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata twotone.txt vid vod
.endc

.end
