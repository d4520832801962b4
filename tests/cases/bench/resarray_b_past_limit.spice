* B 0.51 % over three times A, just past the specification's 0.5 %
.subckt res_array pa na pb nb sub
RA1 pa a1 1000
RA2 a1 na 1000
RB1 pb b1 1005.1
RB2 b1 b2 1005.1
RB3 b2 b3 1005.1
RB4 b3 b4 1005.1
RB5 b4 b5 1005.1
RB6 b5 nb 1005.1
.ends res_array
