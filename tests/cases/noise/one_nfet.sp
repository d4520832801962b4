one nfet_01v8_lvt on a noiseless load: its 1/f corner from its own terms and from the total
* the drain current is read through vmeas and turned into the output voltage by a
* noiseless ccvs, so every noise source in the deck belongs to the transistor
vdd vdd 0 1.8
vmeas vdd d 0
vg g 0 dc 0.6 ac 1
xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
hout out 0 vmeas 1k

.control
set num_threads=1
op
noise v(out) vg dec 10 1k 10meg 1
setplot previous
write one_nfet.raw all
set filetype=ascii
write one_nfet_ascii.raw all
.endc
.end
