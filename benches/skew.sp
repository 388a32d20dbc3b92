raven-quad dummy wordline against read wordline, one read through the real block select and drivers
.include periphery.spice
.include rq_slice.spice
.include ../trim/codes.spice
.include skew_stimulus.spice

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

.options klu
.tran 20p {t_stop} 0 50p
.meas tran t_wl when v(xdut.wl0_0)='vdd/2' rise=1 from={measure_from}
.meas tran t_dwl when v(xdut.dwl0)='vdd/2' rise=1 from={measure_from}
.meas tran dwl_lead_ps param='(t_wl - t_dwl) * 1e12'
.end
