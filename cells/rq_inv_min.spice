.subckt rq_inv_min a y vdd vss
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_inv_min
