.subckt rq_nor2 a b y vdd vss wn=0.42 wp=1.68 l=0.15
* pmos at least 0.18 long: at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={max(l, 0.18)} ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={max(l, 0.18)} ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rq_nor2
