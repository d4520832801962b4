pnp: delta-VBE of the single unit and the eight of the pnp_05v5 array, over (kT/q) ln 8

* Equal currents into the two emitters put the eight at an eighth of the
* single unit's current density. Base and collector are grounded. The
* currents come from the supply, as a pfet mirror would deliver them, but the
* sources are ideal, so vdd moves nothing.
vsupply vdd 0 {vdd}
xpnp e1 e8 0 0 pnp_array
i1 vdd e1 dc 1u
i8 vdd e8 dc 1u

* The run's temperature, read from the simulator, so the ratio holds at every corner.
btemp temp 0 v = temper
rtemp temp 0 1meg

.control
set num_threads=1
op

let kelvin = v(temp) + 273.15
let thermal = 1.380649e-23 * kelvin / 1.602176634e-19
let dvbe_mv = (v(e1) - v(e8)) * 1000
let dvbe_ratio = (v(e1) - v(e8)) / (thermal * ln(8))
print dvbe_mv dvbe_ratio
.endc

.end
