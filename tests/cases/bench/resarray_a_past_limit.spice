* A 0.51 % high, so B over A is 1/1.0051 of 3, 0.5074 % under
.subckt res_array pa na pb nb sub
RA1 pa a1 1005.1
RA2 a1 na 1005.1
RB1 pb b1 1000
RB2 b1 b2 1000
RB3 b2 b3 1000
RB4 b3 b4 1000
RB5 b4 b5 1000
RB6 b5 nb 1000
.ends res_array
