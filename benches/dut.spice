* the macro as every macro bench drives it: trim pins from the production codes, 20 fF on each output
.include ../cells/raven_quad.spice
.include ../trim/codes.spice

vtrim0 src_trim0 0 {vdd * trim_bit0}
vtrim1 src_trim1 0 {vdd * trim_bit1}
vtrim2 src_trim2 0 {vdd * trim_bit2}
rtrim0 src_trim0 trim0 50
rtrim1 src_trim1 trim1 50
rtrim2 src_trim2 trim2 50

xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd_macro 0 raven_quad

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
