* pnp_array stand-in: one kit W3p40L3p40 unit against 7 in parallel
.subckt pnp_array e1 e8 b c
xs c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe1 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe2 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe3 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe4 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe5 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe6 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xe7 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
