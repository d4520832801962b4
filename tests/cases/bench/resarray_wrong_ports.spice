* res_array without its sub port, so the bench cannot instantiate it
.subckt res_array pa na pb nb
RA pa na 2000
RB pb nb 6000
.ends res_array
