.subckt rq_nand2 a b y vdd vss wn=0.84 wp=0.84 l=0.15
* series stack shares its middle diffusion
* pmos at least 0.18 long: at 0.15 it leaks about 0.2 uA/um at ff, 125 C
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={max(l, 0.18)} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={max(l, 0.18)} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
.ends rq_nand2
