step: overshoot of the front end after a 10 uA step into both outputs and after a 2 mV differential input step

* one source holds the input common mode at 1.0 V and gives the differential input
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp inn dc 0 pulse(0 0 5n 10p 10p 1 2)
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

* the current step follows a marker, so that the post finds the step in the waveform
vmark mark 0 dc 0 pulse(0 1 5n 10p 10p 1 2)
bstepp 0 outp i = 10u * v(mark)
bstepn 0 outn i = 10u * v(mark)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* current step; the common-mode loop rings near 0.3 GHz, so the step is 20 ps
tran 20p 60n 0 20p
let mark_v = v(mark)
let outp_v = v(outp)
let outn_v = v(outn)
wrdata step_current.txt mark_v outp_v outn_v

* input step on its own, with the current step taken out
alter @vmark[pulse] = [ 0 0 5n 10p 10p 1 2 ]
alter @vin[pulse] = [ 0 2m 5n 10p 10p 1 2 ]
tran 200p 250n 0 200p
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata step_input.txt vid vod
.endc

.end
