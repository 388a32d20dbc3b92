.subckt rq_output_latch set rst q vdd vss

* nor latch, qb low after set
xnset set hold qb vdd vss rq_nor2
xnrst rst qb hold vdd vss rq_nor2

* rst also reaches the 20 fF driver directly, so a reset takes one gate like a set
xdrv qb rst q vdd vss rq_nor2 wn=0.84 wp=2.52
.ends rq_output_latch
