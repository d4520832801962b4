pair: gate-voltage offsets of the diode-connected nfet pairs

* 20 uA into 32/1 a side (0.6 uA a square, gm/ID near 19 /V at tt) is moderate
* inversion, and an ohm of unequal source wiring shows as about 25 uV
.param idrain = 20u

vsupply vdd 0 {vdd}

* common centroid
icca vdd cca {idrain}
iccb vdd ccb {idrain}
xcc cca ccb cca ccb 0 0 pair_cc_nfet

* interdigitated
iida vdd ida {idrain}
iidb vdd idb {idrain}
xid ida idb ida idb 0 0 pair_id_nfet

.control
set num_threads=1
op
let cc_offset_uv = abs(v(cca) - v(ccb)) * 1e6
let id_offset_uv = abs(v(ida) - v(idb)) * 1e6
print cc_offset_uv
print id_offset_uv
.endc

.end
