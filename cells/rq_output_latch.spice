.subckt rq_output_latch set rst q vdd vss

* nor latch, qb low after set
xnset set hold qb vdd vss rq_nor2
xnrst rst qb hold vdd vss rq_nor2

* rst also reaches the 20 fF driver directly, so a reset takes one gate like a set
* driver is a one-off nor2, its pmos stack sharing drv_mid
xdrv_pa drv_mid qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.378 as=0.7308 pd=2.82 ps=5.62
xdrv_pb q rst drv_mid vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.378 pd=5.62 ps=2.82
xdrv_na q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_nb q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rq_output_latch
