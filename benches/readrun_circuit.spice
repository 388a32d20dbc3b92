vdd vdd 0 {vdd}

* control edges as the clock generator gives them: precharge release, then wordline
vpre pre_src 0 pwl(0 0 2n 0 2.05n {vdd})
vspre spre_src 0 pwl(0 0 2n 0 2.05n {vdd})
vrmx rmx_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vacc acc_src 0 pwl(0 0 2n 0 2.05n {vdd})
vwle wle_src 0 pwl(0 0 2.3n 0 2.35n {vdd})
rpre pre_src pre_b 50
rspre spre_src spre_b 50
rrmx rmx_src rmux_b 50
racc acc_src rd_acc 50
rwle wle_src wl_en 50

* trim pins
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * floor(code / 4)}

* row 0 and the dummy wordline through real drivers; rows 1 to 7 held off
xwl0 vdd wl_en wl0 vdd 0 rq_wordline_driver
xdwl vdd wl_en dwl vdd 0 rq_wordline_driver
xsub wl0 0 0 0 0 0 0 0 dwl pre_b rmux_b 0
+ sbl0 sbl1 sbl2 sbl3 sbl4 sbl5 sbl6 sbl7 sblb0 sblb1 sblb2 sblb3 sblb4 sblb5 sblb6 sblb7
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl vdd 0 rq_subblock

* timer, three idle replica lines
xsae rbl vdd vdd vdd t0 t1 t2 rd_acc sae vdd 0 rq_sae_timer
cwsae sae 0 20f

* tails of the six amplifiers not placed here
xtl0 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl1 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl2 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl3 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl4 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl5 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16

* two bits are enough: bit 0 reads 1, bit 1 reads 0
xsa0 sbl0 sblb0 sae spre_b set0 rst0 vdd 0 rq_sense_amp
xsa1 sbl1 sblb1 sae spre_b set1 rst1 vdd 0 rq_sense_amp
cw0 sbl0 0 15f
cwb0 sblb0 0 15f
cw1 sbl1 0 15f
cwb1 sblb1 0 15f

* three idle mux legs of the other sub-blocks on each sense line
xi0a sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0b sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0c sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1a sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1b sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1c sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2a sbl1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2b sbl1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2c sbl1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3a sblb1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3b sblb1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3c sblb1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read current of one cell into a bitline held at vdd, for the sense-node capacitance
vblr blr 0 {vdd}
xcellr blr vdd wl0 vdd 0 rq_bitcell
.ic v(xcellr.q)=0 v(xcellr.qb)={vdd}

* row 0 holds 0x55
.ic v(xsub.xcell_0_0.q)={vdd} v(xsub.xcell_0_0.qb)=0 v(xsub.xcell_0_1.q)=0 v(xsub.xcell_0_1.qb)={vdd}

