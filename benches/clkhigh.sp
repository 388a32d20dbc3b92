raven-quad read and write with the clock held high for 1 us

vdd vdd 0 {vdd}

* clock: read, write of the inverse, read back, each with 1 us high
vclk clk_src 0 pwl(0 0 5n 0 5.05n {vdd} 1005n {vdd} 1005.05n 0
+ 1015n 0 1015.05n {vdd} 2015n {vdd} 2015.05n 0 2025n 0 2025.05n {vdd} 3025n {vdd} 3025.05n 0)
rclk clk_src clk 50
vcen cen_src 0 0
rcen cen_src cen 50
* wen low for the second cycle only
vwen wen_src 0 pwl(0 {vdd} 1010n {vdd} 1010.05n 0 2020n 0 2020.05n {vdd})
rwen wen_src wen 50

* block 0, row 0, write data 0xaa
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* control as in the macro
xrcen cen clk cen_q en vdd 0 rq_dff
xrwen wen clk rd wr vdd 0 rq_dff
xclock clk en rd wr sae rd_acc spre_b pre_off wl_en rmux_en wr_en vdd 0 rq_clock_generator
xblock lo hi lo hi pre_off rmux_en wr_en wl_en rd pre_b0 pre_b1 pre_b2 pre_b3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd 0 rq_block_select

* sub-block 0, row 0 selected, other rows held off by their row lines
xwl0 hi blk0 wl0 vdd 0 rq_wordline_driver
xwl1 lo blk0 wl1 vdd 0 rq_wordline_driver
xwl2 lo blk0 wl2 vdd 0 rq_wordline_driver
xwl3 lo blk0 wl3 vdd 0 rq_wordline_driver
xwl4 lo blk0 wl4 vdd 0 rq_wordline_driver
xwl5 lo blk0 wl5 vdd 0 rq_wordline_driver
xwl6 lo blk0 wl6 vdd 0 rq_wordline_driver
xwl7 lo blk0 wl7 vdd 0 rq_wordline_driver
xdwl vdd dblk0 dwl vdd 0 rq_wordline_driver
xsub wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 dwl pre_b0 rmux_b0 wmux0
+ sbl0 sbl1 sbl2 sbl3 sbl4 sbl5 sbl6 sbl7 sblb0 sblb1 sblb2 sblb3 sblb4 sblb5 sblb6 sblb7
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7 rbl vdd 0 rq_subblock

* timer, the other three replica lines precharged
xsae rbl vdd vdd vdd trim0 trim1 trim2 rd_acc sae vdd 0 rq_sae_timer
vt0 trim0 0 0
vt1 trim1 0 {vdd}
vt2 trim2 0 0
cwsae sae 0 20f
cwspre spre_b 0 15f

* data path
xsa0 sbl0 sblb0 sae spre_b set0 rst0 vdd 0 rq_sense_amp
xout0 set0 rst0 q0 vdd 0 rq_output_latch
xwd0 lo wr_en wd0 wdb0 vdd 0 rq_write_driver
cq0 q0 0 20f
cwsbl0 sbl0 0 15f
cwsblb0 sblb0 0 15f
cwwd0 wd0 0 30f
cwwdb0 wdb0 0 30f
xsa1 sbl1 sblb1 sae spre_b set1 rst1 vdd 0 rq_sense_amp
xout1 set1 rst1 q1 vdd 0 rq_output_latch
xwd1 hi wr_en wd1 wdb1 vdd 0 rq_write_driver
cq1 q1 0 20f
cwsbl1 sbl1 0 15f
cwsblb1 sblb1 0 15f
cwwd1 wd1 0 30f
cwwdb1 wdb1 0 30f
xsa2 sbl2 sblb2 sae spre_b set2 rst2 vdd 0 rq_sense_amp
xout2 set2 rst2 q2 vdd 0 rq_output_latch
xwd2 lo wr_en wd2 wdb2 vdd 0 rq_write_driver
cq2 q2 0 20f
cwsbl2 sbl2 0 15f
cwsblb2 sblb2 0 15f
cwwd2 wd2 0 30f
cwwdb2 wdb2 0 30f
xsa3 sbl3 sblb3 sae spre_b set3 rst3 vdd 0 rq_sense_amp
xout3 set3 rst3 q3 vdd 0 rq_output_latch
xwd3 hi wr_en wd3 wdb3 vdd 0 rq_write_driver
cq3 q3 0 20f
cwsbl3 sbl3 0 15f
cwsblb3 sblb3 0 15f
cwwd3 wd3 0 30f
cwwdb3 wdb3 0 30f
xsa4 sbl4 sblb4 sae spre_b set4 rst4 vdd 0 rq_sense_amp
xout4 set4 rst4 q4 vdd 0 rq_output_latch
xwd4 lo wr_en wd4 wdb4 vdd 0 rq_write_driver
cq4 q4 0 20f
cwsbl4 sbl4 0 15f
cwsblb4 sblb4 0 15f
cwwd4 wd4 0 30f
cwwdb4 wdb4 0 30f
xsa5 sbl5 sblb5 sae spre_b set5 rst5 vdd 0 rq_sense_amp
xout5 set5 rst5 q5 vdd 0 rq_output_latch
xwd5 hi wr_en wd5 wdb5 vdd 0 rq_write_driver
cq5 q5 0 20f
cwsbl5 sbl5 0 15f
cwsblb5 sblb5 0 15f
cwwd5 wd5 0 30f
cwwdb5 wdb5 0 30f
xsa6 sbl6 sblb6 sae spre_b set6 rst6 vdd 0 rq_sense_amp
xout6 set6 rst6 q6 vdd 0 rq_output_latch
xwd6 lo wr_en wd6 wdb6 vdd 0 rq_write_driver
cq6 q6 0 20f
cwsbl6 sbl6 0 15f
cwsblb6 sblb6 0 15f
cwwd6 wd6 0 30f
cwwdb6 wdb6 0 30f
xsa7 sbl7 sblb7 sae spre_b set7 rst7 vdd 0 rq_sense_amp
xout7 set7 rst7 q7 vdd 0 rq_output_latch
xwd7 hi wr_en wd7 wdb7 vdd 0 rq_write_driver
cq7 q7 0 20f
cwsbl7 sbl7 0 15f
cwsblb7 sblb7 0 15f
cwwd7 wd7 0 30f
cwwdb7 wdb7 0 30f

* row 0 holds 0x55, q starts at 0xaa
.ic v(xsub.xcell_0_0_q)={vdd} v(xsub.xcell_0_0_qb)={0} v(xsub.xcell_0_1_q)={0} v(xsub.xcell_0_1_qb)={vdd}
.ic v(xsub.xcell_0_2_q)={vdd} v(xsub.xcell_0_2_qb)={0} v(xsub.xcell_0_3_q)={0} v(xsub.xcell_0_3_qb)={vdd}
.ic v(xsub.xcell_0_4_q)={vdd} v(xsub.xcell_0_4_qb)={0} v(xsub.xcell_0_5_q)={0} v(xsub.xcell_0_5_qb)={vdd}
.ic v(xsub.xcell_0_6_q)={vdd} v(xsub.xcell_0_6_qb)={0} v(xsub.xcell_0_7_q)={0} v(xsub.xcell_0_7_qb)={vdd}
.ic v(xout0.qb)={vdd} v(xout1.qb)={0} v(xout2.qb)={vdd} v(xout3.qb)={0} v(xout4.qb)={vdd} v(xout5.qb)={0} v(xout6.qb)={vdd} v(xout7.qb)={0}

.options klu
.tran 20p 3040n 0 1n

.control
save v(vdd) v(clk) v(sae) v(rd_acc) v(wl0) v(rbl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xsub.xcell_0_0_q) v(xsub.xcell_0_1_q) v(xsub.xcell_0_2_q) v(xsub.xcell_0_3_q) v(xsub.xcell_0_4_q) v(xsub.xcell_0_5_q) v(xsub.xcell_0_6_q) v(xsub.xcell_0_7_q)
run
meas tran vtop find v(vdd) at=1n
let half = vtop / 2

* sense enable pulses in each cycle
let high = v(sae) gt half
let n = length(high)
let rises = high[1,n-1] - high[0,n-2]
let edges = rises gt 0.5
let t = time[1,n-1]
let in_read1 = (t lt 1010n)
let in_write = (t gt 1010n) * (t lt 2020n)
let in_read2 = (t gt 2020n)
let sae_read1 = mean(edges * in_read1) * length(edges)
let sae_write = mean(edges * in_write) * length(edges)
let sae_read2 = mean(edges * in_read2) * length(edges)

* read data at the end of each high phase, and the written cells
let errors = 0
meas tran qa0 find v(q0) at=1004n
meas tran qb0 find v(q0) at=3024n
meas tran cw0 find v(xsub.xcell_0_0_q) at=2014n
let errors = errors + ((qa0 gt half) ne 1) + ((qb0 gt half) ne 0) + ((cw0 gt half) ne 0)
meas tran qa1 find v(q1) at=1004n
meas tran qb1 find v(q1) at=3024n
meas tran cw1 find v(xsub.xcell_0_1_q) at=2014n
let errors = errors + ((qa1 gt half) ne 0) + ((qb1 gt half) ne 1) + ((cw1 gt half) ne 1)
meas tran qa2 find v(q2) at=1004n
meas tran qb2 find v(q2) at=3024n
meas tran cw2 find v(xsub.xcell_0_2_q) at=2014n
let errors = errors + ((qa2 gt half) ne 1) + ((qb2 gt half) ne 0) + ((cw2 gt half) ne 0)
meas tran qa3 find v(q3) at=1004n
meas tran qb3 find v(q3) at=3024n
meas tran cw3 find v(xsub.xcell_0_3_q) at=2014n
let errors = errors + ((qa3 gt half) ne 0) + ((qb3 gt half) ne 1) + ((cw3 gt half) ne 1)
meas tran qa4 find v(q4) at=1004n
meas tran qb4 find v(q4) at=3024n
meas tran cw4 find v(xsub.xcell_0_4_q) at=2014n
let errors = errors + ((qa4 gt half) ne 1) + ((qb4 gt half) ne 0) + ((cw4 gt half) ne 0)
meas tran qa5 find v(q5) at=1004n
meas tran qb5 find v(q5) at=3024n
meas tran cw5 find v(xsub.xcell_0_5_q) at=2014n
let errors = errors + ((qa5 gt half) ne 0) + ((qb5 gt half) ne 1) + ((cw5 gt half) ne 1)
meas tran qa6 find v(q6) at=1004n
meas tran qb6 find v(q6) at=3024n
meas tran cw6 find v(xsub.xcell_0_6_q) at=2014n
let errors = errors + ((qa6 gt half) ne 1) + ((qb6 gt half) ne 0) + ((cw6 gt half) ne 0)
meas tran qa7 find v(q7) at=1004n
meas tran qb7 find v(q7) at=3024n
meas tran cw7 find v(xsub.xcell_0_7_q) at=2014n
let errors = errors + ((qa7 gt half) ne 0) + ((qb7 gt half) ne 1) + ((cw7 gt half) ne 1)
let sae_pulses = sae_read1 + sae_read2
let sae_misses = (sae_read1 ne 1) + (sae_read2 ne 1) + (sae_write ne 0)
meas tran wl_rise when v(wl0)=$&half rise=1
meas tran wl_fall when v(wl0)=$&half fall=1
let wl_high_ns = (wl_fall - wl_rise) * 1e9
echo "errors = $&errors"
echo "sae_pulses = $&sae_pulses"
echo "sae_misses = $&sae_misses"
echo "wl_high_ns = $&wl_high_ns"
.endc
.end
