noise: input-referred noise of the front end at 1 MHz, its MOSFET 1/f corner and the Rb term

* one source holds the input common mode at 1.0 V and gives the differential input,
* so the noise is referred to the differential input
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
* the row's figure: one point at 1 MHz
noise v(outp, outn) vin lin 1 1meg 1meg
setplot noise1
let en_1m_nv = inoise_spectrum * 1e9
print en_1m_nv
* the spectrum with every device's own terms, one summary point a frequency,
* for the 1/f corner and the Rb term
noise v(outp, outn) vin dec 10 1k 10meg 1
* the analysis leaves its integrated noise current, and the spectrum is the plot before it
setplot previous
write noise.raw all
.endc

.end
