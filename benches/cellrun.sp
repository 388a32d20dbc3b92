block run of the bitcell and the sub-block
vdd vdd 0 {vdd}

* read current, cell holding a zero on the bl side
vbl bl_read 0 {vdd}
vwl_read wl_read_in 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
rwl_read wl_read_in wl_read 50
xread bl_read vdd wl_read vdd 0 rq_bitcell
.ic v(xread.q)=0 v(xread.qb)={vdd}

* leakage, cell holding a one with wordline off and bitlines at vdd
vleak vdd_leak 0 {vdd}
xleak vdd_leak vdd_leak 0 vdd_leak 0 rq_bitcell
.ic v(xleak.q)={vdd} v(xleak.qb)=0

* sub-block idle except for the dummy wordline and a test current on bl0
vpre pre_in 0 pulse(0 {vdd} 0.3n 50p 50p 10n 20n)
rpre pre_in pre_b 50
vrmux rmux_in 0 {vdd}
rrmux rmux_in rmux_b 50
vwmux wmux_in 0 0
rwmux wmux_in wmux 50
vdwl dwl_in 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
rdwl dwl_in dwl 50
xsub 0 0 0 0 0 0 0 0 dwl pre_b rmux_b wmux
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0
+ rbl vdd 0 rq_subblock

* one detector input as the replica line load
xdetect rbl rbl_detect vdd 0 rq_inv

* 5 uA drawn from bl0 once precharge is off, for its capacitance
itest xsub.bl0 0 pulse(0 5u 1n 10p 10p 10n 20n)

.tran 5p 3n 0 20p

.meas tran i_read avg i(vbl) from=2n to=3n
.meas tran i_cell_ua param='-i_read*1e6'
.meas tran i_leak avg i(vleak) from=2n to=3n
.meas tran i_leak_cell_na param='-i_leak*1e9'
.meas tran t_bl_ramp trig v(xsub.bl0) val='vdd-0.05' fall=1 targ v(xsub.bl0) val='vdd-0.25' fall=1
.meas tran c_bl_ff param='5e-6*t_bl_ramp/0.2*1e15'
.meas tran t_rbl trig v(dwl) val='vdd/2' rise=1 targ v(rbl) val='vdd/2' fall=1
.meas tran t_rbl_ps param='t_rbl*1e12'
.end
