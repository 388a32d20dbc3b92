clock generator and sae timer supply current at 50 MHz, alternating write and read

vdd vdd 0 {vdd}
* own supplies of the two blocks
vclock vdd vdd_clock 0
vtimer vdd vdd_timer 0

* clock
vclk clk_src 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0 65n 0 65.05n {vdd} 75n {vdd} 75.05n 0 85n 0 85.05n {vdd} 95n {vdd} 95.05n 0 105n 0 105.05n {vdd} 115n {vdd} 115.05n 0 125n 0 125.05n {vdd} 135n {vdd} 135.05n 0 145n 0 145.05n {vdd} 155n {vdd} 155.05n 0 165n 0 165.05n {vdd} 175n {vdd} 175.05n 0 185n 0 185.05n {vdd} 195n {vdd} 195.05n 0 205n 0 205.05n {vdd} 215n {vdd} 215.05n 0 225n 0 225.05n {vdd} 235n {vdd} 235.05n 0 245n 0 245.05n {vdd} 255n {vdd} 255.05n 0 265n 0 265.05n {vdd} 275n {vdd} 275.05n 0 285n 0 285.05n {vdd} 295n {vdd} 295.05n 0 305n 0 305.05n {vdd} 315n {vdd} 315.05n 0 325n 0 325.05n {vdd} 335n {vdd} 335.05n 0 345n 0 345.05n {vdd} 355n {vdd} 355.05n 0)
rclk clk_src clk 50
vcen cen_src 0 0
rcen cen_src cen 50
* even cycles write, odd cycles read the word just written
vwen wen_src 0 pwl(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0 135n 0 135.05n {vdd} 155n {vdd} 155.05n 0 175n 0 175.05n {vdd} 195n {vdd} 195.05n 0 215n 0 215.05n {vdd} 235n {vdd} 235.05n 0 255n 0 255.05n {vdd} 275n {vdd} 275.05n 0 295n 0 295.05n {vdd} 315n {vdd} 315.05n 0 335n 0 335.05n {vdd})
rwen wen_src wen 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50
* write data, every bit changes on every write
vd0 d0_src 0 pwl(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0 195n 0 195.05n {vdd} 235n {vdd} 235.05n 0 275n 0 275.05n {vdd} 315n {vdd} 315.05n 0)
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd} 195n {vdd} 195.05n 0 235n 0 235.05n {vdd} 275n {vdd} 275.05n 0 315n 0 315.05n {vdd})
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0 195n 0 195.05n {vdd} 235n {vdd} 235.05n 0 275n 0 275.05n {vdd} 315n {vdd} 315.05n 0)
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd} 195n {vdd} 195.05n 0 235n 0 235.05n {vdd} 275n {vdd} 275.05n 0 315n 0 315.05n {vdd})
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0 195n 0 195.05n {vdd} 235n {vdd} 235.05n 0 275n 0 275.05n {vdd} 315n {vdd} 315.05n 0)
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd} 195n {vdd} 195.05n 0 235n 0 235.05n {vdd} 275n {vdd} 275.05n 0 315n 0 315.05n {vdd})
rd5 d5_src d5 50
vd6 d6_src 0 pwl(0 0 35n 0 35.05n {vdd} 75n {vdd} 75.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0 195n 0 195.05n {vdd} 235n {vdd} 235.05n 0 275n 0 275.05n {vdd} 315n {vdd} 315.05n 0)
rd6 d6_src d6 50
vd7 d7_src 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd} 195n {vdd} 195.05n 0 235n 0 235.05n {vdd} 275n {vdd} 275.05n 0 315n 0 315.05n {vdd})
rd7 d7_src d7 50

* control as in the macro, clock generator and timer on their own supplies
xrcen cen clk cen_q en vdd 0 rq_dff
xrwen wen clk rd wr vdd 0 rq_dff
xrd0 d0 clk rdat0 rdatb0 vdd 0 rq_dff
xrd1 d1 clk rdat1 rdatb1 vdd 0 rq_dff
xrd2 d2 clk rdat2 rdatb2 vdd 0 rq_dff
xrd3 d3 clk rdat3 rdatb3 vdd 0 rq_dff
xrd4 d4 clk rdat4 rdatb4 vdd 0 rq_dff
xrd5 d5 clk rdat5 rdatb5 vdd 0 rq_dff
xrd6 d6 clk rdat6 rdatb6 vdd 0 rq_dff
xrd7 d7 clk rdat7 rdatb7 vdd 0 rq_dff
xclock clk cen en rd wr sae rd_acc spre_b pre_off wl_en rmux_en wr_en bias_en vdd_clock 0 rq_clock_generator
xblock lo hi lo hi pre_off rmux_en wr_en wl_en rd pre_b0 pre_b1 pre_b2 pre_b3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd 0 rq_block_select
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
xsae rbl vdd vdd vdd lo hi lo bias_en rd_acc sae vdd_timer 0 rq_sae_timer
cwsae sae 0 20f
cwspre spre_b 0 15f

* data path
xsa0 sbl0 sblb0 sae spre_b set0 rst0 vdd 0 rq_sense_amp
xout0 set0 rst0 q0 vdd 0 rq_output_latch
xwd0 rdat0 wr_en wd0 wdb0 vdd 0 rq_write_driver
cq0 q0 0 20f
cwsbl0 sbl0 0 15f
cwsblb0 sblb0 0 15f
cwwd0 wd0 0 30f
cwwdb0 wdb0 0 30f
xsa1 sbl1 sblb1 sae spre_b set1 rst1 vdd 0 rq_sense_amp
xout1 set1 rst1 q1 vdd 0 rq_output_latch
xwd1 rdat1 wr_en wd1 wdb1 vdd 0 rq_write_driver
cq1 q1 0 20f
cwsbl1 sbl1 0 15f
cwsblb1 sblb1 0 15f
cwwd1 wd1 0 30f
cwwdb1 wdb1 0 30f
xsa2 sbl2 sblb2 sae spre_b set2 rst2 vdd 0 rq_sense_amp
xout2 set2 rst2 q2 vdd 0 rq_output_latch
xwd2 rdat2 wr_en wd2 wdb2 vdd 0 rq_write_driver
cq2 q2 0 20f
cwsbl2 sbl2 0 15f
cwsblb2 sblb2 0 15f
cwwd2 wd2 0 30f
cwwdb2 wdb2 0 30f
xsa3 sbl3 sblb3 sae spre_b set3 rst3 vdd 0 rq_sense_amp
xout3 set3 rst3 q3 vdd 0 rq_output_latch
xwd3 rdat3 wr_en wd3 wdb3 vdd 0 rq_write_driver
cq3 q3 0 20f
cwsbl3 sbl3 0 15f
cwsblb3 sblb3 0 15f
cwwd3 wd3 0 30f
cwwdb3 wdb3 0 30f
xsa4 sbl4 sblb4 sae spre_b set4 rst4 vdd 0 rq_sense_amp
xout4 set4 rst4 q4 vdd 0 rq_output_latch
xwd4 rdat4 wr_en wd4 wdb4 vdd 0 rq_write_driver
cq4 q4 0 20f
cwsbl4 sbl4 0 15f
cwsblb4 sblb4 0 15f
cwwd4 wd4 0 30f
cwwdb4 wdb4 0 30f
xsa5 sbl5 sblb5 sae spre_b set5 rst5 vdd 0 rq_sense_amp
xout5 set5 rst5 q5 vdd 0 rq_output_latch
xwd5 rdat5 wr_en wd5 wdb5 vdd 0 rq_write_driver
cq5 q5 0 20f
cwsbl5 sbl5 0 15f
cwsblb5 sblb5 0 15f
cwwd5 wd5 0 30f
cwwdb5 wdb5 0 30f
xsa6 sbl6 sblb6 sae spre_b set6 rst6 vdd 0 rq_sense_amp
xout6 set6 rst6 q6 vdd 0 rq_output_latch
xwd6 rdat6 wr_en wd6 wdb6 vdd 0 rq_write_driver
cq6 q6 0 20f
cwsbl6 sbl6 0 15f
cwsblb6 sblb6 0 15f
cwwd6 wd6 0 30f
cwwdb6 wdb6 0 30f
xsa7 sbl7 sblb7 sae spre_b set7 rst7 vdd 0 rq_sense_amp
xout7 set7 rst7 q7 vdd 0 rq_output_latch
xwd7 rdat7 wr_en wd7 wdb7 vdd 0 rq_write_driver
cq7 q7 0 20f
cwsbl7 sbl7 0 15f
cwsblb7 sblb7 0 15f
cwwd7 wd7 0 30f
cwwdb7 wdb7 0 30f

.options klu
.tran 20p 356n 0 250p

.control
save i(vclock) i(vtimer) v(sae) v(q0)
run
meas tran iclock avg i(vclock) from=35n to=355n
meas tran itimer avg i(vtimer) from=35n to=355n
meas tran q0_end find v(q0) at=355n
let clock_ua = iclock * 1e6
let timer_ua = itimer * 1e6
echo "clock_ua = $&clock_ua"
echo "timer_ua = $&timer_ua"
echo "q0_end = $&q0_end"
.endc
.end
