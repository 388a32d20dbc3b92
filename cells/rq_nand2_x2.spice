.subckt rq_nand2_x2 a b y vdd vss
* series stack shares its middle diffusion
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94
.ends rq_nand2_x2
