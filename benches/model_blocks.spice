* block runs of the read model at the production code: read current, sense-node
* capacitance, replica trip and wordline to sense enable, with ideal control edges
vdd vdd 0 {vdd}

* control edges: precharge release, then wordline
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

* trim pins at the production code
vt0 t0 0 {vdd * trim_bit0}
vt1 t1 0 {vdd * trim_bit1}
vt2 t2 0 {vdd * trim_bit2}

* read: row 0 and the dummy wordline through real drivers
xwl0 vdd wl_en wl0 vdd 0 rq_wordline_driver
xdwl vdd wl_en dwl vdd 0 rq_wordline_driver
xsub wl0 0 0 0 0 0 0 0 dwl pre_b rmux_b 0
+ sbl0 sbl1 sbl2 sbl3 sbl4 sbl5 sbl6 sbl7 sblb0 sblb1 sblb2 sblb3 sblb4 sblb5 sblb6 sblb7
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl vdd 0 rq_subblock
xsae rbl vdd vdd vdd t0 t1 t2 rd_acc sae vdd 0 rq_sae_timer
cwsae sae 0 20f

* tails of the seven amplifiers not placed here
xtl0 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl1 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl2 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl3 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl4 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl5 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xtl6 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsa0 sbl0 sblb0 sae spre_b set0 rst0 vdd 0 rq_sense_amp
cw0 sbl0 0 15f
cwb0 sblb0 0 15f

* three idle mux legs of the other sub-blocks on each sense line
xi0a sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0b sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0c sbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1a sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1b sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1c sblb0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ic v(xsub.xcell_0_0_q)={vdd} v(xsub.xcell_0_0_qb)=0

* sense-node capacitance: a second sense path, wordlines off, a test current
* drawn from the bitline once the precharge is released
xsubc 0 0 0 0 0 0 0 0 0 pre_b rmux_b 0
+ cbl0 cbl1 cbl2 cbl3 cbl4 cbl5 cbl6 cbl7 cblb0 cblb1 cblb2 cblb3 cblb4 cblb5 cblb6 cblb7
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd crbl vdd 0 rq_subblock
xsac cbl0 cblb0 0 spre_b cset crst vdd 0 rq_sense_amp
cwc cbl0 0 15f
cwcb cblb0 0 15f
xc0a cbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0b cbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0c cbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
itest xsubc.bl0 0 pwl(0 0 2.3n 0 2.35n 20u)

* read current of one cell on the wordline of the read, its bitline following the
* discharging line of bit 0 (blb0: bit 0 holds a 1), through an ammeter
ebl blr_src 0 xsub.blb0 0 1
vblr blr blr_src 0
xcellr blr vdd wl0 vdd 0 rq_bitcell
.ic v(xcellr.q)=0 v(xcellr.qb)={vdd}

.csparam half = {vdd / 2}
.csparam top = {vdd}

* the cell's read current is taken halfway through the development, which starts
* where the current reaches half its value at sense enable. The sense line's ramp under the test current
* starts late by the mux resistance times the bitline's own capacitance: its lag is
* the ramp's intercept after the current's mid-edge at 2.325 ns.
.control
tran 5p 5n 0 10p
meas tran twl when v(wl0)=$&half rise=1
meas tran tdwl when v(dwl)=$&half rise=1
meas tran trbl when v(rbl)=$&half fall=1
meas tran tsae when v(sae)=$&half rise=1
meas tran iread find i(vblr) at=$&tsae
let ihalf = iread / 2
meas tran tcell when i(vblr)=$&ihalf fall=1
let tmid = (tcell + tsae) / 2
meas tran iread find i(vblr) at=$&tmid
let level1 = top - 0.02
let level2 = top - 0.12
meas tran tc1 when v(cbl0)=$&level1 fall=1
meas tran tc2 when v(cbl0)=$&level2 fall=1
meas tran vs1 find v(sbl0) at=$&tsae
meas tran vs1b find v(sblb0) at=$&tsae
let i_cell_ua = -iread * 1e6
let wl_sae_ps = (tsae - twl) * 1e12
let cell_sae_ps = (tsae - tcell) * 1e12
let rbl_trip_ps = (trbl - tdwl) * 1e12
let c_sense_ff = 20e-6 * (tc2 - tc1) / 0.1 * 1e15
let lag_ps = (tc1 - 0.2 * (tc2 - tc1) - 2.325e-9) * 1e12
let block_split_mv = (vs1 - vs1b) * 1000
echo "i_cell_ua = $&i_cell_ua"
echo "wl_sae_ps = $&wl_sae_ps"
echo "cell_sae_ps = $&cell_sae_ps"
echo "rbl_trip_ps = $&rbl_trip_ps"
echo "c_sense_ff = $&c_sense_ff"
echo "lag_ps = $&lag_ps"
echo "block_split_mv = $&block_split_mv"
.endc
