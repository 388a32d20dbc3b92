.subckt rq_nand2_min a b y vdd vss
* series stack shares its middle diffusion
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42
.ends rq_nand2_min
