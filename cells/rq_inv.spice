.subckt rq_inv a y vdd vss
* diffusion 0.29 um long on each side of the gate
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_inv
