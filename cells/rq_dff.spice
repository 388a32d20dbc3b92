.subckt rq_dff d clk q qb vdd vss

* one local clock phase; clk itself is the other
xck clk clkb vdd vss rq_inv wn=0.42 wp=0.42

* master, open while clk is low
xtm_n d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm_p d clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0 m1 m2 vdd vss rq_inv
xm1 m2 m3 vdd vss rq_inv wn=0.42 wp=0.42 l=0.3
xfm_n m3 clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm_p m3 clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
xts_n m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts_p m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0 s1 q vdd vss rq_inv wn=0.63 wp=1.26
xs1 q s3 vdd vss rq_inv wn=0.42 wp=0.42 l=0.3
xfs_n s3 clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_p s3 clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement for the decoders
xob q qb vdd vss rq_inv wn=0.63 wp=1.26
.ends rq_dff
