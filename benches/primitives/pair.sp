pair: gate-voltage offset of the diode-connected common-centroid nfet pair

* 20 uA into 32/1 a side (0.6 uA a square, gm/ID near 19 /V at tt) is moderate
* inversion, and an ohm of unequal source wiring shows as about 25 uV
.param idrain = 20u

vsupply vdd 0 {vdd}
ia vdd da {idrain}
ib vdd db {idrain}
xdut da db da db 0 0 pair_cc_nfet

.control
set num_threads=1
op
let cc_offset_uv = abs(v(da) - v(db)) * 1e6
print cc_offset_uv
.endc

.end
