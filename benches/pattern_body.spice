* the pattern bench around the macro, shared by pattern.sp and pattern_code.sp
.include dut.spice
.include pattern_stimulus.spice

vdd vdd_macro 0 {vdd}

* the 1 ns largest step and the looser vntol and abstol only thin the points between
* accesses; against a 10 ps run they leave the split's error where the 250 ps step had it
* (design notes, CI over its CPU budget after the new timer)
.options klu vntol=1e-5 abstol=1e-11
.save v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3)
+ v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)
.tran 50p {t_stop} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xdut.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3) v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)
.endc
