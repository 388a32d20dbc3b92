.subckt rq_write_driver d wr_en wd wdb vdd vss

xinv d db vdd vss rq_inv_min

* select the line to pull low
xsel wr_en db sel_wd vdd vss rq_nand2_min
xselb wr_en d sel_wdb vdd vss rq_nand2_min
xon sel_wd on_wd vdd vss rq_inv_min
xonb sel_wdb on_wdb vdd vss rq_inv_min

* line drivers, 30 fF of wire and four mux drains a side
* the pull-up is an nmos, so an idle line rests near vdd - vt: each write swings the
* line by that much less, and the idle write mux still sees no more than vt across it
xpu vdd sel_wd wd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd wd on_wd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpub vdd sel_wdb wdb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb wdb on_wdb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends rq_write_driver
