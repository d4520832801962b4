caparray: capacitance ratio of the two groups of the MIM capacitor array

* Each group's capacitance is read from the AC current into its top plate,
* with the other group, the bottom plate and the dummies at AC ground, so its
* wiring to every other net counts. One copy of the cell for each group.
* The array has no supply. The driven top plates sit at {vdd}, which moves
* nothing, as the kit's cap_mim_m3_1 model has no voltage coefficient.

* A driven
va pa 0 dc {vdd} ac 1
xa pa 0 0 0 cap_array

* B driven
vb pb 0 dc {vdd} ac 1
xb 0 pb 0 0 cap_array

.control
set num_threads=1
ac lin 1 1meg 1meg

* drawn ratio of cap_array: 4 units of A over 12 of B
let drawn = 4 / 12
let capacitance_a = -imag(i(va)) / (2 * pi * frequency)
let capacitance_b = -imag(i(vb)) / (2 * pi * frequency)
let ratio_err_pct = abs(capacitance_a / (drawn * capacitance_b) - 1) * 100
print ratio_err_pct
.endc

.end
