ac: differential gain at 1 MHz and the upper -1 dB frequency of the front end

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
ac dec 50 1k 100meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gmag = mag(gain)
let greal = real(gain)
meas ac gmag_1m find gmag at=1e6
meas ac greal_1m find greal at=1e6
let gain_1m = gmag_1m * greal_1m / abs(greal_1m)
* -1 dB against the gain at 1 MHz, the first crossing above 1 MHz
let edge = gmag_1m * 0.891251
meas ac bw_1db when gmag=edge fall=1 from=1e6
let bw_1db_mhz = bw_1db / 1e6
print gain_1m
print bw_1db_mhz
.endc

.end
