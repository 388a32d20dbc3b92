.subckt rq_sense_amp sbl sblb sae spre_b set rst vdd vss

* isolation, passes the sense lines into the latch until sae rises; keeps the
* sense-line capacitance out of the latch so that it resolves fast and swings little charge
xil sbl sae la vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir sblb sae lb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch pair, long for offset
xnl la lb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr lb la tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl la lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr lb la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge and equaliser of the sense lines; the latch is precharged through the isolation
* devices, and its tail floats near vdd - vt, so nothing fights the set latch while sae
* outlasts spre_b
xpcl sbl spre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpcr sblb spre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xeq sbl spre_b sblb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense-line load, brings the whole node near 158 fF so that a trim step is about 20 mV
xcl vss sbl vss vss sky130_fd_pr__nfet_01v8 w=3 l=5.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcr vss sblb vss vss sky130_fd_pr__nfet_01v8 w=3 l=5.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

* outputs, with a low switch point so the dip of the high side after sae stays quiet
xset lb set vdd vss rq_inv_min
xrst la rst vdd vss rq_inv_min
.ends rq_sense_amp
