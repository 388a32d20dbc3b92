.subckt rq_bitcell bl blb wl vdd vss
* pull-down, strong against the long access for read snm
xpdq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xpdqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
* access, long to hold read current near 40 uA at tt
xaq bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xaqb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
* pull-up, long and weak so the write mux wins at fs
xpuq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_bitcell
