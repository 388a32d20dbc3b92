block select with the loads of one sub-block, write then read at 50 MHz
vdd vdd 0 {vdd}
vsel vdd_sel 0 {vdd}

vin_pre_off src_pre_off 0 pwl(
+ 0.000n 0 5.900n 0 6.000n {vdd} 15.800n {vdd} 15.900n 0 25.900n 0
+ 26.000n {vdd} 27.200n {vdd} 27.300n 0 45.900n 0 46.000n {vdd} 55.800n {vdd}
+ 55.900n 0 65.900n 0 66.000n {vdd} 67.200n {vdd} 67.300n 0 85.900n 0
+ 86.000n {vdd} 95.800n {vdd} 95.900n 0 105.900n 0 106.000n {vdd} 107.200n {vdd}
+ 107.300n 0
+ )
vin_rmux_en src_rmux_en 0 pwl(
+ 0.000n 0 25.900n 0 26.000n {vdd} 27.000n {vdd} 27.100n 0 65.900n 0
+ 66.000n {vdd} 67.000n {vdd} 67.100n 0 105.900n 0 106.000n {vdd} 107.000n {vdd}
+ 107.100n 0
+ )
vin_wr_en src_wr_en 0 pwl(
+ 0.000n 0 6.000n 0 6.100n {vdd} 15.500n {vdd} 15.600n 0 46.000n 0
+ 46.100n {vdd} 55.500n {vdd} 55.600n 0 86.000n 0 86.100n {vdd} 95.500n {vdd}
+ 95.600n 0
+ )
vin_wl_en src_wl_en 0 pwl(
+ 0.000n 0 6.200n 0 6.300n {vdd} 15.500n {vdd} 15.600n 0 26.200n 0
+ 26.300n {vdd} 27.000n {vdd} 27.100n 0 46.200n 0 46.300n {vdd} 55.500n {vdd}
+ 55.600n 0 66.200n 0 66.300n {vdd} 67.000n {vdd} 67.100n 0 86.200n 0
+ 86.300n {vdd} 95.500n {vdd} 95.600n 0 106.200n 0 106.300n {vdd} 107.000n {vdd}
+ 107.100n 0
+ )
vin_rd src_rd 0 pwl(
+ 0.000n 0 25.200n 0 25.300n {vdd} 45.200n {vdd} 45.300n 0 65.200n 0
+ 65.300n {vdd} 85.200n {vdd} 85.300n 0 105.200n 0 105.300n {vdd}
+ )
rin_pre_off src_pre_off pre_off 50
rin_rmux_en src_rmux_en rmux_en 50
rin_wr_en src_wr_en wr_en 50
rin_wl_en src_wl_en wl_en 50
rin_rd src_rd rd 50

* block 0 selected throughout
xsel 0 vdd 0 vdd pre_off rmux_en wr_en wl_en rd pre_b0 pre_b1 pre_b2 pre_b3
+ rmux_b0 rmux_b1 rmux_b2 rmux_b3 wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3
+ vdd_sel 0 rq_block_select

* ammeters between the block select and the loads of block 0
vm_pre pre_b0 pre_l 0
vm_rmux rmux_b0 rmux_l 0
vm_wmux wmux0 wmux_l 0
vm_blk blk0 blk_l 0
vm_dblk dblk0 dblk_l 0
cw_pre pre_l 0 10f
cw_rmux rmux_l 0 10f
cw_wmux wmux_l 0 10f
cw_blk blk_l 0 10f
cw_dblk dblk_l 0 10f

xwl0 0 blk_l wl0 vdd 0 rq_wordline_driver
xwl1 0 blk_l wl1 vdd 0 rq_wordline_driver
xwl2 0 blk_l wl2 vdd 0 rq_wordline_driver
xwl3 0 blk_l wl3 vdd 0 rq_wordline_driver
xwl4 0 blk_l wl4 vdd 0 rq_wordline_driver
xwl5 0 blk_l wl5 vdd 0 rq_wordline_driver
xwl6 0 blk_l wl6 vdd 0 rq_wordline_driver
xwl7 vdd blk_l wl7 vdd 0 rq_wordline_driver
xdwl vdd dblk_l dwl vdd 0 rq_wordline_driver
xdload 0 dblk_l dload vdd 0 rq_nand2_x7
xsub 0 0 0 0 0 0 0 wl7 dwl pre_l rmux_l wmux_l
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl vdd 0 rq_subblock

.options klu
.save i(vsel) i(vm_pre) i(vm_rmux) i(vm_wmux) i(vm_blk) i(vm_dblk)
.tran 20p 125n 0 100p

* charge per write and read pair, averaged over the last two
.control
run
meas tran q_sel integ i(vsel) from=45n to=125n
let select_fc = -q_sel / 2 * 1e15
echo select_fc = $&select_fc
let drawn_pre = i(vm_pre) * (i(vm_pre) gt 0)
meas tran q_pre integ drawn_pre from=45n to=125n
let pre_load_fc = q_pre / 2 * 1e15
echo pre_load_fc = $&pre_load_fc
let drawn_rmux = i(vm_rmux) * (i(vm_rmux) gt 0)
meas tran q_rmux integ drawn_rmux from=45n to=125n
let rmux_load_fc = q_rmux / 2 * 1e15
echo rmux_load_fc = $&rmux_load_fc
let drawn_wmux = i(vm_wmux) * (i(vm_wmux) gt 0)
meas tran q_wmux integ drawn_wmux from=45n to=125n
let wmux_load_fc = q_wmux / 2 * 1e15
echo wmux_load_fc = $&wmux_load_fc
let drawn_blk = i(vm_blk) * (i(vm_blk) gt 0)
meas tran q_blk integ drawn_blk from=45n to=125n
let blk_load_fc = q_blk / 2 * 1e15
echo blk_load_fc = $&blk_load_fc
let drawn_dblk = i(vm_dblk) * (i(vm_dblk) gt 0)
meas tran q_dblk integ drawn_dblk from=45n to=125n
let dblk_load_fc = q_dblk / 2 * 1e15
echo dblk_load_fc = $&dblk_load_fc
.endc
.end
