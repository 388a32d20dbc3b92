.subckt rq_sae_timer rbl0 rbl1 rbl2 rbl3 trim0 trim1 trim2 rd_acc sae vdd vss

* replica detector
xdp0 det rbl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp1 det rbl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp2 det rbl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdp3 det rbl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* held low between reads only, so nothing fights the pull-up of the first falling line
xdn det rd_acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved stage
* the ramp is discharged by three copies of a read cell, access 0.42/1.3 over pull-down 0.84/0.15,
* so its current is a cell current at every process, supply and temperature
* access and pull-down are on from the start of the window, and a short switch connects each
* copy when the detector fires, so the ramp moves 25 ps after det in place of the 95 ps that
* turning on the long access device took
xrp ramp rd_acc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrs0 ramp det r0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xra0 r0 run s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xrd0 s0 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xrs1 ramp det r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xra1 r1 run s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xrd1 s1 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xrs2 ramp det r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14
xra2 r2 run s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xrd2 s2 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

* trim units, pmos capacitors in accumulation, flat over the ramp
* switched at the ramp side by transmission gates, because a floating bottom plate
* is pulled below ground by the ramp and forward-biases its switch
* trim0 switches one unit, trim1 two and trim2 four
xti0 trim0 trim0_b vdd vss rq_inv
xti1 trim1 trim1_b vdd vss rq_inv
xti2 trim2 trim2_b vdd vss rq_inv
xt0p c0 trim0_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0n c0 trim0 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0c vss c0 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt1p c1 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1n c1 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1c vss c1 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt2p c2 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2n c2 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2c vss c2 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt3p c3 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3n c3 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3c vss c3 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt4p c4 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4n c4 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4c vss c4 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt5p c5 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5n c5 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5c vss c5 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt6p c6 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6n c6 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6c vss c6 vss vss sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ramp end, skewed high, so that a unit sets the step with the ramp's fixed load near one unit
xthp thr ramp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xthn thr ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch, set by the ramp end and cleared when rd_acc falls
* fire_b = nor(thr, fire) drives the output stage, fire = nor(rd_acc_b, fire_b)
xl0pa l0 fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xl0pb fire_b thr l0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xl0na fire_b thr vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xl0nb fire_b fire vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xl1pa l1 rd_acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1260 as=0.2436 pd=1.14 ps=2.26
xl1pb fire fire_b l1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1260 pd=2.26 ps=1.14
xl1na fire rd_acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1nb fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell copies conduct only in an open access window until the latch is set
xr0 rd_acc rd_acc_b vdd vss rq_inv_x2
xr1 fire rd_acc_b run vdd vss rq_nor2

* driver for eight amplifier tails, their isolation gates and the spine wire
* gated by the window, so sae falls as the window closes and not once the ramp has
* recovered; falling 1.5 ns later at ss it left the low latch node to share its charge with
* the sense line too close to the next read, which then read 118 in place of 168 mV
xopw sae_src rd_acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.18 ad=9.744 as=9.744 pd=67.78 ps=67.78
xop sae fire_b sae_src vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.18 ad=4.872 as=4.872 pd=34.18 ps=34.18
xon sae fire_b vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xonw sae rd_acc_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends rq_sae_timer
