pin-current case: the supply bench of the small block
* ibias comes from vdd
vsupply vdd 0 {vdd}
ibias vdd bias 10u
xdut bias out vdd 0 lna
rload out 0 10k

.control
op
.endc

.end
