.subckt rq_sae_timer rbl0 rbl1 rbl2 rbl3 trim0 trim1 trim2 rd_acc sae vdd vss

* replica detectors, one inverter a line, switching near half supply
* the 3:1 pmos keeps the trip point near half supply rather than at a threshold voltage
xdp0 hit0 rbl0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn0 hit0 rbl0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp1 hit1 rbl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn1 hit1 rbl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2 hit2 rbl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn2 hit2 rbl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp3 hit3 rbl3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn3 hit3 rbl3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode switches, one a replica line
* r0 is held at vdd until a detector fires, so each switch starts as a cascode and the ramp
* swings by a threshold before it follows r0; that part of the delay does not shrink at low supply
xrs0 ramp hit0 r0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrs1 ramp hit1 r0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrs2 ramp hit2 r0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrs3 ramp hit3 r0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* hold r0 up against the eight copies until a line fires; the crowbar through it costs about
* 100 fC a read, and a weaker hold gave up 2 to 4 % of the tracking
xst0 vdd hit0 st1 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xst1 st1 hit1 st2 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xst2 st2 hit2 st3 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xst3 st3 hit3 r0 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98

* ramp
xrp ramp rd_acc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* eight copies of a cell reading, access over pull-down, so that the ramp current is
* eight cell currents; eight rather than four keep code 0 below the production rule
* the pull-downs let go once sae is up, because the replica line recovers while the window
* is still open and the hold would otherwise pull r0 against the copies to the window's end
xsb sae sae_b vdd vss rq_inv
xra0 r0 rd_acc s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd0 s0 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra1 r0 rd_acc s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd1 s1 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra2 r0 rd_acc s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd2 s2 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra3 r0 rd_acc s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd3 s3 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra4 r0 rd_acc s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd4 s4 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra5 r0 rd_acc s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd5 s5 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra6 r0 rd_acc s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd6 s6 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra7 r0 rd_acc s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd7 s7 sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim units, pmos capacitors in accumulation, flat over the ramp
* switched at the ramp side by transmission gates, because a floating bottom plate
* is pulled below ground by the ramp and forward-biases its switch
* the gates are 1.0 wide so that a unit follows the ramp within a few ps; at 0.42 their
* resistance hid half a unit at the fast low codes and the first step was half the last
* trim0 switches one unit, trim1 two and trim2 four
xti0 trim0 trim0_b vdd vss rq_inv
xti1 trim1 trim1_b vdd vss rq_inv
xti2 trim2 trim2_b vdd vss rq_inv
xt0p c0 trim0_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0n c0 trim0 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0c vss c0 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt1p c1 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n c1 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1c vss c1 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt2p c2 trim1_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n c2 trim1 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2c vss c2 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt3p c3 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n c3 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3c vss c3 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt4p c4 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n c4 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4c vss c4 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt5p c5 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5n c5 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5c vss c5 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78
xt6p c6 trim2_b ramp vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6n c6 trim2 ramp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6c vss c6 vss vss sky130_fd_pr__pfet_01v8 w=2.1 l=0.72 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ramp end
xthp thr ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
xthn thr ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fire_b = nand(thr, rd_acc), so sae falls with the access window whatever the ramp does
xgpt fire_b thr vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgpw fire_b rd_acc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgnt fire_b thr gm vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgnw gm rd_acc vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* driver for eight amplifier tails, their isolation gates and the spine wire
xop sae fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.18 ad=3.654 as=3.654 pd=25.78 ps=25.78
xon sae fire_b vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends rq_sae_timer
