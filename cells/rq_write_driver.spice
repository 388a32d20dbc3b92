.subckt rq_write_driver d wr_en wd wdb vdd vss

* both lines stay high outside a write, so an idle write mux has no drain-source voltage to leak across
xinv d db vdd vss rq_inv wn=0.84 wp=1.68

* 30 fF of wire and four mux drains a side; the series pull-down must beat the cell pull-up at fs,
* while the pull-up only restores the line after a write
xwd wr_en db wd vdd vss rq_nand2 wn=3.36 wp=1.26
xwdb wr_en d wdb vdd vss rq_nand2 wn=3.36 wp=1.26
.ends rq_write_driver
