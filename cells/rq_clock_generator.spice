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
xw0 acc wr wr_en_b vdd vss rq_nand2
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

* precharge stays off through a write, and on a read only until sae; it returns two
* stages after the wordline enable has fallen, so that the wordline is down first
xp0 sae sae_n vdd vss rq_inv
xp1 acc sae_n keep_b vdd vss rq_nand2
xp2 wl_en_b wl_down_b vdd vss rq_inv
xp3 wl_down_b wl_down vdd vss rq_inv
xp4 keep_b wl_down pre_off vdd vss rq_nand2

* read mux isolated at sae
xm0 rd_acc_b sae rmux_en vdd vss rq_nor2

.ends rq_clock_generator
