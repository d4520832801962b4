offset: input-referred offset of the front end, the differential output at zero input over the gain at 1 MHz

* one source holds the input common mode at 1.0 V and gives the differential input
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp inn dc 0 ac 1
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
op
let vout_mv = (v(outp) - v(outn)) * 1e3
ac lin 1 1meg 1meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_1m = mag(gain)
let vout_mv = op1.vout_mv
let vos_mv = vout_mv / gain_1m
print vout_mv
print gain_1m
print vos_mv
.endc

.end
