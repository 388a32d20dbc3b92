.subckt rq_inv_x2 a y vdd vss
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rq_inv_x2
