.subckt rq_nand2_x7 a b y vdd vss
* series stack shares its middle diffusion
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.18 ad=1.7052 as=1.7052 pd=12.34 ps=12.34
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.18 ad=1.7052 as=1.7052 pd=12.34 ps=12.34
xna y a mid vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=0.882 pd=12.34 ps=6.18
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=0.882 as=1.7052 pd=6.18 ps=12.34
.ends rq_nand2_x7
