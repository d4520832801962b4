startup: settling of both outputs after vdd ramps from 0 V to its corner value in 10 us

* ibias ramps with vdd, as a source fed from the same supply would
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm cm 0 1.0
vin inp inn dc 0
ein inn cm inp inn -0.5
ibias vdd bias dc 10u pwl(0 0 10u 10u)
xdut inp inn outp outn bias vdd 0 lna
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final values: the operating point at the corner's vdd
op
let vdd_op = v(vdd)
let outp_op = v(outp)
let outn_op = v(outn)
wrdata startup_op.txt vdd_op outp_op outn_op

* the transient starts from everything at 0 V
tran 100n 300u 0 200n
let vdd_v = v(vdd)
let outp_v = v(outp)
let outn_v = v(outn)
wrdata startup.txt vdd_v outp_v outn_v
.endc

.end
