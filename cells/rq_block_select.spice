.subckt rq_block_select a3 a3b a4 a4b pre_off rmux_en wr_en wl_en rd
+ pre_b0 pre_b1 pre_b2 pre_b3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd vss

* block decode, block = 2 a4 + a3
xs0 a4 a3 sel0 vdd vss rq_nor2_weak_pullup
xs1 a4 a3b sel1 vdd vss rq_nor2_weak_pullup
xs2 a4b a3 sel2 vdd vss rq_nor2_weak_pullup
xs3 a4b a3b sel3 vdd vss rq_nor2_weak_pullup

* precharge release, 25 pmos gates per block
xp0 sel0 pre_off pn0 vdd vss rq_nand2
xp1 sel1 pre_off pn1 vdd vss rq_nand2
xp2 sel2 pre_off pn2 vdd vss rq_nand2
xp3 sel3 pre_off pn3 vdd vss rq_nand2
xpd0 pn0 pre_b0 vdd vss rq_inv_x2
xpd1 pn1 pre_b1 vdd vss rq_inv_x2
xpd2 pn2 pre_b2 vdd vss rq_inv_x2
xpd3 pn3 pre_b3 vdd vss rq_inv_x2

* read mux, active low, 16 pmos gates per block
xr0 sel0 rmux_en rmux_b0 vdd vss rq_nand2_x2
xr1 sel1 rmux_en rmux_b1 vdd vss rq_nand2_x2
xr2 sel2 rmux_en rmux_b2 vdd vss rq_nand2_x2
xr3 sel3 rmux_en rmux_b3 vdd vss rq_nand2_x2

* write mux, 16 nfet gates per block
xw0 sel0 wr_en wn0 vdd vss rq_nand2
xw1 sel1 wr_en wn1 vdd vss rq_nand2
xw2 sel2 wr_en wn2 vdd vss rq_nand2
xw3 sel3 wr_en wn3 vdd vss rq_nand2
xwd0 wn0 wmux0 vdd vss rq_inv_x2
xwd1 wn1 wmux1 vdd vss rq_inv_x2
xwd2 wn2 wmux2 vdd vss rq_inv_x2
xwd3 wn3 wmux3 vdd vss rq_inv_x2

* block lines to the eight wordline drivers of each block
xb0 sel0 wl_en bn0 vdd vss rq_nand2
xb1 sel1 wl_en bn1 vdd vss rq_nand2
xb2 sel2 wl_en bn2 vdd vss rq_nand2
xb3 sel3 wl_en bn3 vdd vss rq_nand2
xbd0 bn0 blk0 vdd vss rq_inv_x2
xbd1 bn1 blk1 vdd vss rq_inv_x2
xbd2 bn2 blk2 vdd vss rq_inv_x2
xbd3 bn3 blk3 vdd vss rq_inv_x2

* dummy wordline enables, reads only, with as many stages as the block lines so
* that the dummy wordline rises with the read wordline
xd0 sel0 wl_en rd dn0 vdd vss rq_nand3_weak_pullup
xd1 sel1 wl_en rd dn1 vdd vss rq_nand3_weak_pullup
xd2 sel2 wl_en rd dn2 vdd vss rq_nand3_weak_pullup
xd3 sel3 wl_en rd dn3 vdd vss rq_nand3_weak_pullup
xdd0 dn0 dblk0 vdd vss rq_inv_x2
xdd1 dn1 dblk1 vdd vss rq_inv_x2
xdd2 dn2 dblk2 vdd vss rq_inv_x2
xdd3 dn3 dblk3 vdd vss rq_inv_x2
.ends rq_block_select
