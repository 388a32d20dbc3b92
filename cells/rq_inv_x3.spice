.subckt rq_inv_x3 a y vdd vss
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends rq_inv_x3
