.subckt rq_sae_timer rbl0 rbl1 rbl2 rbl3 trim0 trim1 trim2 rd_acc sae vdd vss

* replica detector
xdp0 det rbl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp1 det rbl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp2 det rbl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp3 det rbl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* weak series stack against wide pull-ups so one falling line trips it early
xdn0 det rbl0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xdn1 d0 rbl1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.72 ps=0.72
xdn2 d1 rbl2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.72 ps=0.72
xdn3 d2 rbl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42

* starved stage
* the ramp is discharged by copies of a read cell switched at their access gates like a
* wordline, so its current is the cell current itself at every process, supply and temperature
xrp ramp rd_acc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xra0 ramp det s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xrd0 s0 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xra1 ramp det s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xrd1 s1 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xra2 ramp det s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xrd2 s2 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

* ramp load and trim, pmos capacitors in accumulation, flat over the ramp
* units switched at the ramp side by transmission gates, because a floating bottom plate
* is pulled below ground by the ramp and forward-biases its switch
* trim0 switches one unit, trim1 two and trim2 four
xti0 trim0 trim0_b vdd vss rq_inv
xti1 trim1 trim1_b vdd vss rq_inv
xti2 trim2 trim2_b vdd vss rq_inv
xt0p c0 trim0_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0n c0 trim0 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0c vss c0 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt1p c1 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1n c1 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1c vss c1 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt2p c2 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2n c2 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2c vss c2 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt3p c3 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3n c3 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3c vss c3 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt4p c4 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4n c4 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4c vss c4 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt5p c5 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5n c5 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5c vss c5 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xt6p c6 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6n c6 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6c vss c6 vss vss sky130_fd_pr__pfet_01v8 w=1.62 l=0.5 ad=0.4698 as=0.4698 pd=3.82 ps=3.82

* hold latch, set by the ramp and cleared when rd_acc falls
xl0 ramp fire_b fire vdd vss rq_nand2 wn=0.42 wp=2.52
xl1 rd_acc fire fire_b vdd vss rq_nand2 wn=0.84 wp=0.84

* cell copies conduct only in an open access window until the latch is set
xr0 rd_acc rd_acc_b vdd vss rq_inv
xr1 fire rd_acc_b run vdd vss rq_nor2

* driver for eight amplifier tails, their isolation gates and the spine wire
xo0 fire sae_b vdd vss rq_inv wn=2.1 wp=4.2
xo1 sae_b sae vdd vss rq_inv wn=6.3 wp=16.8
.ends rq_sae_timer
