front end at tt: gain to the op-amp inputs at 1 MHz, and one unit each of Rb and Cc
.lib {{ library }} tt
.temp 27
.param vdd=1.8
.include {{ netlist }}

* the noise bench's drive and load
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp inn dc 0 ac 1
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

* one unit of each array, alone
vres ra 0 dc 0.1
xres ra 0 0 {{ rb.model }} l={{ rb.l }}
vcap ca 0 dc 0 ac 1
xcap ca 0 {{ cc.model }} w={{ cc.w }} l={{ cc.l }}

.control
set num_threads=1
op
let rb_unit = -0.1 / i(vres)
print rb_unit
ac lin 1 1meg 1meg
let a_coupled = mag(v(xdut.cp) - v(xdut.cn))
let a_out = mag(v(outp) - v(outn))
let cc_unit = mag(i(vcap)) / (2 * pi * 1e6)
print a_coupled a_out cc_unit
.endc
.end
