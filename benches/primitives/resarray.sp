resarray: resistance ratio of the two groups of the res_high_po array

* Each group runs from vdd to ground through its own ammeter, so the current
* ratio is the inverse of the resistance ratio, wiring included.
vsupply vdd 0 {vdd}
xres vdd na vdd nb 0 res_array
va na 0 0
vb nb 0 0

.control
set num_threads=1
op

* B is drawn at three times A (6 units against 2 in series)
let drawn = 3
let ratio_err_pct = abs(i(va) / (drawn * i(vb)) - 1) * 100
print ratio_err_pct
.endc

.end
