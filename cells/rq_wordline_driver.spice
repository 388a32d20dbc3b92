.subckt rq_wordline_driver row blk wl vdd vss

* 8 access gates plus wire, about 30 fF
xg row blk wlb vdd vss rq_nand2
xd wlb wl vdd vss rq_inv_x3
.ends rq_wordline_driver
