.subckt rq_nand3_weak_pullup a b c y vdd vss
* pmos 0.18 long, because at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=1.56 ps=1.56
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1
.ends rq_nand3_weak_pullup
