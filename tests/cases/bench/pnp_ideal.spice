* pnp_array stand-in: base-emitter diodes of emission coefficient 1 (ideal), the eight
* as one diode of eight times the area, so dvbe_ratio reads exactly 1
.subckt pnp_array e1 e8 b c
d1 e1 b junction
d8 e8 b junction 8
.model junction d(is=1e-17 n=1)
.ends pnp_array
