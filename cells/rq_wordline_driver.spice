.subckt rq_wordline_driver row blk wl vdd vss

* 8 access gates plus wire, about 30 fF
xg row blk wlb vdd vss rq_nand2 wn=0.84 wp=0.84
xd wlb wl vdd vss rq_inv wn=1.26 wp=2.52
.ends rq_wordline_driver
