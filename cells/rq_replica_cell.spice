.subckt rq_replica_cell rbl dwl vdd vss
* qb is tied to vdd, so q sits low and dwl discharges rbl through the same access and
* pull-down as a data cell reading a zero
xpdq q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xpdqb vdd q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xaq rbl dwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xaqb vdd dwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xpuq q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuqb vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rq_replica_cell
