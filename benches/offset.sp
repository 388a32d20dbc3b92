sense amplifier input offset, on discharging lines with the real sense enable and read mux
* the blocks around the amplifier, for its own configuration where the amplifier alone is a signoff cell
.include periphery.spice

vdd vdd 0 {vdd}

* clock, read of block 0, trim code 1
vclk clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
rclk clk_src clk 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* wordline of each read cell, its level set by the search
vwl wl_src 0 pwl(0 0 2n 0 2.05n {vdd})
rwl wl_src wl 50
vwlb wlb_src 0 pwl(0 0 2n 0 2.05n {vdd})
rwlb wlb_src wlb 50

* replica line
vrbl rbl_src 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0)
rrbl rbl_src rbl 50

* control path
xclock clk hi hi lo sae rd_acc spre_b pre_off wl_en rmux_en wr_en vdd 0 rq_clock_generator
xblock lo hi lo hi pre_off rmux_en wr_en wl_en hi pre_b pre_b1 pre_b2 pre_b3 rmux_b rmux_b1 rmux_b2 rmux_b3
+ wmux wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd 0 rq_block_select
xtimer rbl hi hi hi hi lo lo rd_acc sae vdd 0 rq_sae_timer
xwrite lo wr_en wd wdb vdd 0 rq_write_driver
cwsae sae 0 20f
cwspre spre_b 0 15f
cwrmux rmux_b 0 10f

* mux gates of the other seven columns, one device of their total width
xmg vdd rmux_b vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=31.64 ps=31.64

* the other seven amplifiers, reading opposite data in turn
vslh slh_src 0 {vdd}
rslh slh_src slh 50
vsll sll_src 0 {vdd-0.13}
rsll sll_src sll 50
xsa1 slh sll sae spre_b set1 rst1 vdd 0 rq_sense_amp
xsa2 sll slh sae spre_b set2 rst2 vdd 0 rq_sense_amp
xsa3 slh sll sae spre_b set3 rst3 vdd 0 rq_sense_amp
xsa4 sll slh sae spre_b set4 rst4 vdd 0 rq_sense_amp
xsa5 slh sll sae spre_b set5 rst5 vdd 0 rq_sense_amp
xsa6 sll slh sae spre_b set6 rst6 vdd 0 rq_sense_amp
xsa7 slh sll sae spre_b set7 rst7 vdd 0 rq_sense_amp

* read cells, the access device alone, about 40 uA at tt like a cell
xrd bl wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xrdb blb wlb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72

* local bitlines: seven idle cells as one device, precharge, equaliser, write mux, wire
xidl bl 0 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=1.3 ad=0.8526 as=0.441 pd=9.94 ps=5.04
xidr blb 0 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=1.3 ad=0.8526 as=0.441 pd=9.94 ps=5.04
xpbl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwl bl wmux wd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwr blb wmux wdb 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cbl bl 0 5f
cblb blb 0 5f

* sense lines: mux leg, three idle legs of the other sub-blocks, wire
xml bl rmux_b sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr blb rmux_b sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil sbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
xir sblb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
csbl sbl 0 15f
csblb sblb 0 15f

xsa sbl sblb sae spre_b set rst vdd 0 rq_sense_amp

.save v(sae) v(rmux_b) v(sbl) v(sblb) v(xsa.la) v(xsa.lb)

* binary search on the wordline split. The figure is the split of the sense
* lines at the sense enable's midpoint, and the decision is read on the latch
* nodes, because near the flip both outputs stay high for a while. The levels
* are changed with alter rather than alterparam, because a reset expands the
* netlist again and would double the run time.
.control
let vtop = @vdd[dc]
let half = vtop / 2
let tenth = vtop / 10
let ninetieth = vtop - tenth
let lo = -0.4
let hi = 0.4
let split_lo = -1
let split_hi = 1
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  let wl_on = vtop - mid / 2
  let wlb_on = vtop + mid / 2
  alter @vwl[pwl] = [ 0 0 2n 0 2.05n $&wl_on ]
  alter @vwlb[pwl] = [ 0 0 2n 0 2.05n $&wlb_on ]
  tran 5p 4.5n 0 50p
  meas tran tsae when v(sae)=$&half rise=1
  meas tran vsbl find v(sbl) at=tsae
  meas tran vsblb find v(sblb) at=tsae
  meas tran vla find v(xsa.la) at=4.4n
  meas tran vlb find v(xsa.lb) at=4.4n
  if vla > vlb
    let hi = mid
    let split_hi = vsbl - vsblb
  else
    let lo = mid
    let split_lo = vsbl - vsblb
  end
  let step = step + 1
end

* edge and line levels of the last step
meas tran tsae10 when v(sae)=$&tenth rise=1
meas tran tsae90 when v(sae)=$&ninetieth rise=1
meas tran tmux when v(rmux_b)=$&half rise=1
let offset = 500 * (split_lo + split_hi)
let drop = 1000 * (vtop - (vsbl + vsblb) / 2)
let rise = 1e12 * (tsae90 - tsae10)
let close = 1e12 * (tmux - tsae)
echo offset_mv = $&offset
echo sense_drop_mv = $&drop
echo sae_rise_ps = $&rise
echo mux_close_ps = $&close
.endc
.end
