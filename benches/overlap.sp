raven-quad precharge and write mux against the wordline's fall, real control and one sub-block
.include periphery.spice
.include rq_slice.spice
.include ../trim/codes.spice

vtrim0 src_trim0 0 {vdd * trim_bit0}
vtrim1 src_trim1 0 {vdd * trim_bit1}
vtrim2 src_trim2 0 {vdd * trim_bit2}
rtrim0 src_trim0 trim0 50
rtrim1 src_trim1 trim1 50
rtrim2 src_trim2 trim2 50

* write word 0 with 0xaa at 3 ns, then after the least CLK low (3.0 ns) read word 1, which
* holds 0x55, so the read also needs bitlines precharged from the opposite levels
vin_clk src_clk 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd} 8.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
rin_clk src_clk clk 50
vin_cen src_cen 0 0
rin_cen src_cen cen 50
vin_wen src_wen 0 pwl(0 0 6n 0 6.05n {vdd})
rin_wen src_wen wen 50
vin_a0 src_a0 0 pwl(0 0 6n 0 6.05n {vdd})
rin_a0 src_a0 a0 50
vlo src_lo 0 0
rin_a1 src_lo a1 50
rin_a2 src_lo a2 50
rin_a3 src_lo a3 50
rin_a4 src_lo a4 50
rin_d0 src_lo d0 50
rin_d2 src_lo d2 50
rin_d4 src_lo d4 50
rin_d6 src_lo d6 50
vhi src_hi 0 {vdd}
rin_d1 src_hi d1 50
rin_d3 src_hi d3 50
rin_d5 src_hi d5 50
rin_d7 src_hi d7 50

xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd 0 rq_slice

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

vdd vdd 0 {vdd}

* words 0 and 1 hold 0x55, q starts at 0xaa
.ic v(xdut.xsub0.xcell_0_0_q)={vdd} v(xdut.xsub0.xcell_0_0_qb)={0} v(xdut.xsub0.xcell_0_1_q)={0} v(xdut.xsub0.xcell_0_1_qb)={vdd}
.ic v(xdut.xsub0.xcell_0_2_q)={vdd} v(xdut.xsub0.xcell_0_2_qb)={0} v(xdut.xsub0.xcell_0_3_q)={0} v(xdut.xsub0.xcell_0_3_qb)={vdd}
.ic v(xdut.xsub0.xcell_0_4_q)={vdd} v(xdut.xsub0.xcell_0_4_qb)={0} v(xdut.xsub0.xcell_0_5_q)={0} v(xdut.xsub0.xcell_0_5_qb)={vdd}
.ic v(xdut.xsub0.xcell_0_6_q)={vdd} v(xdut.xsub0.xcell_0_6_qb)={0} v(xdut.xsub0.xcell_0_7_q)={0} v(xdut.xsub0.xcell_0_7_qb)={vdd}
.ic v(xdut.xsub0.xcell_1_0_q)={vdd} v(xdut.xsub0.xcell_1_0_qb)={0} v(xdut.xsub0.xcell_1_1_q)={0} v(xdut.xsub0.xcell_1_1_qb)={vdd}
.ic v(xdut.xsub0.xcell_1_2_q)={vdd} v(xdut.xsub0.xcell_1_2_qb)={0} v(xdut.xsub0.xcell_1_3_q)={0} v(xdut.xsub0.xcell_1_3_qb)={vdd}
.ic v(xdut.xsub0.xcell_1_4_q)={vdd} v(xdut.xsub0.xcell_1_4_qb)={0} v(xdut.xsub0.xcell_1_5_q)={0} v(xdut.xsub0.xcell_1_5_qb)={vdd}
.ic v(xdut.xsub0.xcell_1_6_q)={vdd} v(xdut.xsub0.xcell_1_6_qb)={0} v(xdut.xsub0.xcell_1_7_q)={0} v(xdut.xsub0.xcell_1_7_qb)={vdd}
.ic v(xdut.xout0.qb)={vdd} v(xdut.xout1.qb)={0} v(xdut.xout2.qb)={vdd} v(xdut.xout3.qb)={0}
.ic v(xdut.xout4.qb)={vdd} v(xdut.xout5.qb)={0} v(xdut.xout6.qb)={vdd} v(xdut.xout7.qb)={0}

* with a 20 ps largest step the margins lie within 2 ps of a 5 ps run
.options klu
.save v(xdut.wl0_0) v(xdut.wl0_1) v(xdut.dwl0) v(xdut.pre_b0) v(xdut.wmux0)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.xsub0.xcell_0_0_q) v(xdut.xsub0.xcell_0_1_q) v(xdut.xsub0.xcell_0_2_q) v(xdut.xsub0.xcell_0_3_q)
+ v(xdut.xsub0.xcell_0_4_q) v(xdut.xsub0.xcell_0_5_q) v(xdut.xsub0.xcell_0_6_q) v(xdut.xsub0.xcell_0_7_q)
.tran 10p 16n 0 20p

* a wordline is off below 0.4 V, and the precharge and write mux start to change state
* once their gates are 0.4 V from the supply
.meas tran wl_off_write when v(xdut.wl0_0)=0.4 fall=1 from=3.5n
.meas tran pre_on_write when v(xdut.pre_b0)='vdd - 0.4' fall=1 from=3.5n
.meas tran wmux_off_write when v(xdut.wmux0)='vdd - 0.4' fall=1 from=3.5n
.meas tran wl_off_read when v(xdut.wl0_1)=0.4 fall=1 from=11n
.meas tran pre_on_read when v(xdut.pre_b0)='vdd - 0.4' fall=1 from=11.5n
.meas tran dwl_off_read when v(xdut.dwl0)=0.4 fall=1 from=11n
.meas tran precharge_write_ps param='(pre_on_write - wl_off_write) * 1e12'
.meas tran precharge_read_ps param='(pre_on_read - wl_off_read) * 1e12'
.meas tran precharge_margin_ps param='min(precharge_write_ps, precharge_read_ps)'
.meas tran write_mux_margin_ps param='(wmux_off_write - wl_off_write) * 1e12'
.meas tran dummy_read_ps param='(pre_on_read - dwl_off_read) * 1e12'

* precharge off before the wordline rises, at the start of the read
.meas tran pre_off_read when v(xdut.pre_b0)='vdd - 0.4' rise=1 from=11n
.meas tran wl_on_read when v(xdut.wl0_1)=0.4 rise=1 from=11n
.meas tran release_lead_ps param='(wl_on_read - pre_off_read) * 1e12'

* word 0 as written, and word 1 as read after the least CLK low
.meas tran c0 find v(xdut.xsub0.xcell_0_0_q) at=10.9n
.meas tran c1 find v(xdut.xsub0.xcell_0_1_q) at=10.9n
.meas tran c2 find v(xdut.xsub0.xcell_0_2_q) at=10.9n
.meas tran c3 find v(xdut.xsub0.xcell_0_3_q) at=10.9n
.meas tran c4 find v(xdut.xsub0.xcell_0_4_q) at=10.9n
.meas tran c5 find v(xdut.xsub0.xcell_0_5_q) at=10.9n
.meas tran c6 find v(xdut.xsub0.xcell_0_6_q) at=10.9n
.meas tran c7 find v(xdut.xsub0.xcell_0_7_q) at=10.9n
.meas tran r0 find v(q0) at=15.9n
.meas tran r1 find v(q1) at=15.9n
.meas tran r2 find v(q2) at=15.9n
.meas tran r3 find v(q3) at=15.9n
.meas tran r4 find v(q4) at=15.9n
.meas tran r5 find v(q5) at=15.9n
.meas tran r6 find v(q6) at=15.9n
.meas tran r7 find v(q7) at=15.9n
.meas tran write_errors param='(c0 > vdd/2) + (c1 < vdd/2) + (c2 > vdd/2) + (c3 < vdd/2) + (c4 > vdd/2) + (c5 < vdd/2) + (c6 > vdd/2) + (c7 < vdd/2)'
.meas tran read_errors param='(r0 < vdd/2) + (r1 > vdd/2) + (r2 < vdd/2) + (r3 > vdd/2) + (r4 < vdd/2) + (r5 > vdd/2) + (r6 < vdd/2) + (r7 > vdd/2)'
.meas tran errors param='write_errors + read_errors'
.end
