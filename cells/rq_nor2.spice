.subckt rq_nor2 a b y vdd vss
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.252 as=0.4872 pd=1.98 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.252 pd=3.94 ps=1.98
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_nor2
