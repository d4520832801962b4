supply: current of the front end from vdd, with ibias counted

* inputs at the common mode; ibias comes from vdd, so the supply source carries it
vsupply vdd 0 {vdd}
vcm cm 0 1.0
vin inp inn dc 0
ein inn cm inp inn -0.5
ibias vdd bias 10u
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1e3
print idd_ma
.endc

.end
