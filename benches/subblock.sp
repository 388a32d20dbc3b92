raven-quad sub-block bench: one sub-block with the whole periphery, every word written and read back
.include periphery.spice
.include rq_slice.spice
.include ../trim/codes.spice
.include subblock_stimulus.spice

vtrim0 src_trim0 0 {vdd * trim_bit0}
vtrim1 src_trim1 0 {vdd * trim_bit1}
vtrim2 src_trim2 0 {vdd * trim_bit2}
rtrim0 src_trim0 trim0 50
rtrim1 src_trim1 trim1 50
rtrim2 src_trim2 trim2 50

xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd_macro 0 rq_slice

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

vdd vdd_macro 0 {vdd}

* the pattern bench's largest step and Newton tolerances, which were compared against a
* 10 ps run on the pattern deck (design notes, CI over its CPU budget after the new timer)
.options klu vntol=1e-5 abstol=1e-11
.save v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3)
+ v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)
.tran 50p {t_stop} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata subblock.dat v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3) v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)
.endc
.end
