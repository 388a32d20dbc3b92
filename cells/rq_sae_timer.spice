.subckt rq_sae_timer rbl0 rbl1 rbl2 rbl3 trim0 trim1 trim2 bias_en rd_acc sae vdd vss

* enable
xen0 bias_en enb vdd vss rq_inv
xen1 enb en vdd vss rq_inv

* bias, a read cell scaled down by four series copies of its access device, near 10 uA at tt
xbd vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* decoupling, sets the wake time
xbc vdd vbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xba0 vbias en s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xba1 s0 en s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xba2 s1 en s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xba3 s2 en s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.063 as=0.063 pd=0.72 ps=0.72
xbpd s5 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26
xboff vbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
xdg det rd_acc start vdd vss rq_nand2 wn=1.26 wp=1.26

* starved stage
* mirror of 20 to 1 from the diode, about 150 uA of charging current
xss sup vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=1.26 as=2.436 pd=8.7 ps=17.38
xsp ramp start sup vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.504 pd=7.3 ps=3.66
xsn ramp start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switching the stage drops sup and kicks vbias down through the mirror's
* gate-drain overlap. The det edge puts the opposite charge in through this
* capacitor, which keeps the trim steps equal.
xnc vbias det vbias vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsc ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim, one switch and one capacitor per unit
* unit of about 40 ps at tt with the mirror current above
xt0s ramp trim0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0c c0 vdd c0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1s ramp trim1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1c c1 vdd c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2s ramp trim1 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2c c2 vdd c2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3s ramp trim2 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3c c3 vdd c3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt4s ramp trim2 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4c c4 vdd c4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5s ramp trim2 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt5c c5 vdd c5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt6s ramp trim2 c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt6c c6 vdd c6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output gate and driver
* wide series nmos keeps the trip near vdd/2, wide rd_acc pull-up for a fast reset
xop0 ready ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop1 ready rd_acc vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xon0 ready ramp mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98
xon1 mid rd_acc vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94
* three stages sharpen the starved ramp before the eight amplifier tails see it
xo0 ready sae0 vdd vss rq_inv wn=0.84 wp=1.68
xo1 sae0 sae1 vdd vss rq_inv wn=2.1 wp=4.2
* eight 6 um tails, mux isolation logic and the spine wire, about 100 fF
xo2 sae1 sae vdd vss rq_inv wn=6.3 wp=16.8
.ends rq_sae_timer
