.subckt rq_dff d clk q qb vdd vss

* one local clock phase; clk itself is the other
xck clk clkb vdd vss rq_inv_min

* master, open while clk is low
xtm_n d clkb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm_p d clk m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0 m1 m2 vdd vss rq_inv
* feedback inverter, 0.3 long
xm1_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm_n m3 clk m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfm_p m3 clkb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
xts_n m2 clk s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts_p m2 clkb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs0_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* feedback inverter, 0.3 long
xs1_p s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_n s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_n s3 clkb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs_p s3 clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement for the decoders
xob_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xob_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends rq_dff
