ideal two-pole loop broken by a voltage injection
* inverting transconductor into R1 C1, a unity buffer into R2 C2, back to the input
g1 n1 0 a 0 1m
r1 n1 0 100k
c1 n1 0 160p
e2 m 0 n1 0 1
r2 m b 1k
c2 b 0 80p
* the transconductor's input draws nothing, so the injection is exact
vinj a b dc 0 ac 1

.control
ac dec 50 1 1g
let loop = -v(b) / v(a)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata two_pole.txt loop_re loop_im
.endc
.end
