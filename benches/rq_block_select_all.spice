* reference design for the energy bench: every sub-block precharged, released and
* wordline-driven on every access, as a flat array would be; the read and write
* muxes still follow the address so that the data path is unchanged
.subckt rq_block_select_all a3 a3b a4 a4b pre_off rmux_en wr_en wl_en rd
+ pre_b0 pre_b1 pre_b2 pre_b3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd vss

xsel a3 a3b a4 a4b pre_off rmux_en wr_en wl_en rd
+ pre_unused0 pre_unused1 pre_unused2 pre_unused3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk_unused0 blk_unused1 blk_unused2 blk_unused3
+ dblk_unused0 dblk_unused1 dblk_unused2 dblk_unused3 vdd vss rq_block_select

* every block released and driven
xp0 pre_off pre_b0 vdd vss rq_buffer_all
xp1 pre_off pre_b1 vdd vss rq_buffer_all
xp2 pre_off pre_b2 vdd vss rq_buffer_all
xp3 pre_off pre_b3 vdd vss rq_buffer_all
xb0 wl_en blk0 vdd vss rq_buffer_all
xb1 wl_en blk1 vdd vss rq_buffer_all
xb2 wl_en blk2 vdd vss rq_buffer_all
xb3 wl_en blk3 vdd vss rq_buffer_all
xd0 wl_en rd dblk0 vdd vss rq_and_all
xd1 wl_en rd dblk1 vdd vss rq_and_all
xd2 wl_en rd dblk2 vdd vss rq_and_all
xd3 wl_en rd dblk3 vdd vss rq_and_all
.ends rq_block_select_all

* two stages, as the block select's nand and driver
.subckt rq_buffer_all a y vdd vss
x0 a mid vdd vss rq_inv_x2
x1 mid y vdd vss rq_inv_x3
.ends rq_buffer_all

* dummy wordline enable of every block on a read
.subckt rq_and_all a b y vdd vss
x0 a b mid vdd vss rq_nand2
x1 mid y vdd vss rq_inv_x2
.ends rq_and_all
