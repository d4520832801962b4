* pnp_array stand-in with the collector missing from its ports, so the bench's instance does not fit
.subckt pnp_array e1 e8 b
xs 0 b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe 0 b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
