* B 0.49 % over three times A, just under the specification's 0.5 %
.subckt res_array pa na pb nb sub
RA1 pa a1 1000
RA2 a1 na 1000
RB1 pb b1 1004.9
RB2 b1 b2 1004.9
RB3 b2 b3 1004.9
RB4 b3 b4 1004.9
RB5 b4 b5 1004.9
RB6 b5 nb 1004.9
.ends res_array
