.subckt rq_clock_generator clk en rd wr sae rd_acc spre_b pre_off wl_en rmux_en wr_en vdd vss

* clock delay, long channel so that it outlasts the registers' clock-to-q at every corner
xc0 clk c0 vdd vss rq_inv_delay
xc1 c0 c1 vdd vss rq_inv_delay
xc2 c1 c2 vdd vss rq_inv_delay
xc3 c2 c3 vdd vss rq_inv_delay
xc4 c3 c4 vdd vss rq_inv_delay
xc5 c4 clkd vdd vss rq_inv_delay

* access window
xa0 clkd en acc_b vdd vss rq_nand2
xa1 acc_b acc vdd vss rq_inv_x2

* read and write windows
xr0 acc rd rd_acc_b vdd vss rq_nand2
xr1 rd_acc_b rd_acc vdd vss rq_inv_x2
* write window from acc, held past it until the wordline copy is down: wr and (acc or copy_wl)
* series pull-up at twice the nand's width, so that the window closes as fast
xw0_pw wr_en_b wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_pa wr_hold_p acc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.252 pd=3.94 ps=1.98
xw0_pc wr_en_b copy_wl wr_hold_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.252 as=0.4872 pd=1.98 ps=3.94
* pull-down as the nand's
xw0_nw wr_en_b wr wr_hold_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_na wr_hold_n acc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_nc wr_hold_n copy_wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* write enable also reaches the eight write drivers, through a one-off inverter
xw1_p wr_en wr_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xw1_n wr_en wr_en_b vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* sense-line precharge, off only during a read
xs0 rd_acc_b spre_n vdd vss rq_inv_x2
xs1 spre_n spre_m vdd vss rq_inv_x2
* one-off inverter to the eight amplifiers
xs2_p spre_b spre_m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xs2_n spre_b spre_m vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wordline enable after precharge release, dropped by sae or by acc falling
xd0 acc d0 vdd vss rq_inv
xd1 d0 d1 vdd vss rq_inv
xd2 d1 d2 vdd vss rq_inv
xd3 d2 accd vdd vss rq_inv
xd4 acc accd wl_hold vdd vss rq_nand2
xd5 wl_hold sae wl_go vdd vss rq_nor2
xd6 wl_go wl_en_b vdd vss rq_inv
xd7 wl_en_b wl_en vdd vss rq_inv_x2

* wordline copy
* a block line and wordline driver with a quarter to a half of the real stages' pull-down and
* the same share of their load, so that copy_wl falls no sooner than the selected wordline
* half the block nand's pull-up
xq0 wl_en copy_bn vdd vss rq_inv_min
* block line driver, a two-high stack for a quarter of its pull-down
xq1 copy_bn copy_bn copy_blk vdd vss rq_nand2_min
* wordline driver's nand at half width, and idle drivers' inputs to a quarter of the block line
xq2 vdd copy_blk copy_wlb vdd vss rq_nand2_min
xq3 vss copy_blk copy_idle vdd vss rq_nand2_x2
* wordline driver, a two-high stack for about a fifth of its pull-down
xq4 copy_wlb copy_wlb copy_wl vdd vss rq_nand2_min
* access gates of two cells, a quarter of a wordline's, with the channel ends of a side that
* holds a zero and of one that holds a one
xq5 vss copy_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq6 vss copy_wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq7 vdd copy_wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq8 vdd copy_wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge stays off through a write, and on a read only until sae; it returns once the
* wordline copy is down and, on a write, once the write enable has fallen, so that the
* write driver no longer pulls a bitline against it
xp0 sae sae_n vdd vss rq_inv
xp1 acc sae_n keep_b vdd vss rq_nand2
xp2 wr_en copy_wl ready vdd vss rq_nor2
xp3 keep_b ready pre_off vdd vss rq_nand2

* read mux isolated at sae
xm0 rd_acc_b sae rmux_en vdd vss rq_nor2

.ends rq_clock_generator
