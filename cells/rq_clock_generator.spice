.subckt rq_clock_generator clk en rd wr sae rd_acc spre_b pre_off wl_en rmux_en wr_en vdd vss

* clock delay, long channel so that it outlasts the registers' clock-to-q at every corner
xc0 clk c0 vdd vss rq_inv wn=0.42 wp=0.84 l=0.25
xc1 c0 c1 vdd vss rq_inv wn=0.42 wp=0.84 l=0.25
xc2 c1 c2 vdd vss rq_inv wn=0.42 wp=0.84 l=0.25
xc3 c2 c3 vdd vss rq_inv wn=0.42 wp=0.84 l=0.25
xc4 c3 c4 vdd vss rq_inv wn=0.42 wp=0.84 l=0.25
xc5 c4 clkd vdd vss rq_inv wn=0.42 wp=0.84 l=0.25

* access window
xa0 clkd en acc_b vdd vss rq_nand2
xa1 acc_b acc vdd vss rq_inv wn=0.84 wp=1.68

* read and write windows
xr0 acc rd rd_acc_b vdd vss rq_nand2
xr1 rd_acc_b rd_acc vdd vss rq_inv wn=0.84 wp=1.68
xw0 acc wr wr_en_b vdd vss rq_nand2
* write enable also reaches the eight write drivers
xw1 wr_en_b wr_en vdd vss rq_inv wn=2.1 wp=4.2

* sense-line precharge, off only during a read
xs0 rd_acc_b spre_n vdd vss rq_inv wn=0.84 wp=1.68
xs1 spre_n spre_m vdd vss rq_inv wn=0.84 wp=1.68
xs2 spre_m spre_b vdd vss rq_inv wn=2.52 wp=5.04

* wordline enable after precharge release, dropped by sae or by acc falling
xd0 acc d0 vdd vss rq_inv
xd1 d0 d1 vdd vss rq_inv
xd2 d1 d2 vdd vss rq_inv
xd3 d2 accd vdd vss rq_inv
xd4 acc accd wl_hold vdd vss rq_nand2
xd5 wl_hold sae wl_go vdd vss rq_nor2
xd6 wl_go wl_en_b vdd vss rq_inv
xd7 wl_en_b wl_en vdd vss rq_inv wn=0.84 wp=1.68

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
