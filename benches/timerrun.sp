sae timer delay and trim step

vdd vdd 0 {vdd}

* replica line edge, access window and static pins
vrbl rbl_src 0 pwl(0 {vdd} 6n {vdd} 6.15n 0)
rrbl rbl_src rbl0 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50
vacc acc_src 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)
racc acc_src rd_acc 50

* one timer per code
vm0 vdd vdd0 0
x0 rbl0 hi hi hi lo lo lo rd_acc sae0 vdd0 0 rq_sae_timer
x1 rbl0 hi hi hi hi lo lo rd_acc sae1 vdd 0 rq_sae_timer
x2 rbl0 hi hi hi lo hi lo rd_acc sae2 vdd 0 rq_sae_timer
x3 rbl0 hi hi hi hi hi lo rd_acc sae3 vdd 0 rq_sae_timer
x4 rbl0 hi hi hi lo lo hi rd_acc sae4 vdd 0 rq_sae_timer
x5 rbl0 hi hi hi hi lo hi rd_acc sae5 vdd 0 rq_sae_timer
x6 rbl0 hi hi hi lo hi hi rd_acc sae6 vdd 0 rq_sae_timer
x7 rbl0 hi hi hi hi hi hi rd_acc sae7 vdd 0 rq_sae_timer

* code 0 with the edge on each of the other replica inputs
x0r1 hi rbl0 hi hi lo lo lo rd_acc sae0r1 vdd 0 rq_sae_timer
x0r2 hi hi rbl0 hi lo lo lo rd_acc sae0r2 vdd 0 rq_sae_timer
x0r3 hi hi hi rbl0 lo lo lo rd_acc sae0r3 vdd 0 rq_sae_timer
cl0r1 sae0r1 0 100f
cl0r2 sae0r2 0 100f
cl0r3 sae0r3 0 100f

* eight amplifier tails, their isolation gates and the spine wire
cl0 sae0 0 100f
cl1 sae1 0 100f
cl2 sae2 0 100f
cl3 sae3 0 100f
cl4 sae4 0 100f
cl5 sae5 0 100f
cl6 sae6 0 100f
cl7 sae7 0 100f

* standby, no access
vmoff vdd vddoff 0
xoff hi hi hi hi lo lo lo lo saeoff vddoff 0 rq_sae_timer
cloff saeoff 0 100f

* read cell current, access and pull-down with the bitline at vdd
vmcell vdd celld 0
xca celld vdd cellm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.063 pd=1.42 ps=0.72
xcp cellm vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26

.tran 5p 12n 0 20p

.control
run
meas tran vd_end find v(vdd) at=11.9n
let half = vd_end / 2

* delay per code from the replica line crossing
meas tran delay0 trig v(rbl0) val=$&half fall=1 targ v(sae0) val=$&half rise=1
meas tran delay1 trig v(rbl0) val=$&half fall=1 targ v(sae1) val=$&half rise=1
meas tran delay2 trig v(rbl0) val=$&half fall=1 targ v(sae2) val=$&half rise=1
meas tran delay3 trig v(rbl0) val=$&half fall=1 targ v(sae3) val=$&half rise=1
meas tran delay4 trig v(rbl0) val=$&half fall=1 targ v(sae4) val=$&half rise=1
meas tran delay5 trig v(rbl0) val=$&half fall=1 targ v(sae5) val=$&half rise=1
meas tran delay6 trig v(rbl0) val=$&half fall=1 targ v(sae6) val=$&half rise=1
meas tran delay7 trig v(rbl0) val=$&half fall=1 targ v(sae7) val=$&half rise=1
meas tran delay0r1 trig v(rbl0) val=$&half fall=1 targ v(sae0r1) val=$&half rise=1
meas tran delay0r2 trig v(rbl0) val=$&half fall=1 targ v(sae0r2) val=$&half rise=1
meas tran delay0r3 trig v(rbl0) val=$&half fall=1 targ v(sae0r3) val=$&half rise=1
meas tran delay_off trig v(rd_acc) val=$&half fall=1 targ v(sae7) val=$&half fall=1

* currents
meas tran i_idle avg i(vm0) from=1n to=2n
meas tran i_cell avg i(vmcell) from=4n to=6n
meas tran i_off avg i(vmoff) from=9n to=12n

let t_sae_code0_ps = delay0 * 1e12
let t_sae_code1_ps = delay1 * 1e12
let t_sae_code2_ps = delay2 * 1e12
let t_sae_code3_ps = delay3 * 1e12
let t_sae_code4_ps = delay4 * 1e12
let t_sae_code5_ps = delay5 * 1e12
let t_sae_code6_ps = delay6 * 1e12
let t_sae_code7_ps = delay7 * 1e12
let step_ps = (delay7 - delay0) / 7 * 1e12
let t_sae_input1_ps = delay0r1 * 1e12
let t_sae_input2_ps = delay0r2 * 1e12
let t_sae_input3_ps = delay0r3 * 1e12
let earliest = min(min(delay0, delay0r1), min(delay0r2, delay0r3))
let latest = max(max(delay0, delay0r1), max(delay0r2, delay0r3))
let input_spread_ps = (latest - earliest) * 1e12
let t_sae_off_ps = delay_off * 1e12
let i_idle_ua = i_idle * 1e6
let i_cell_ua = i_cell * 1e6
let i_off_na = i_off * 1e9

echo "t_sae_code0_ps = $&t_sae_code0_ps"
echo "t_sae_code1_ps = $&t_sae_code1_ps"
echo "t_sae_code2_ps = $&t_sae_code2_ps"
echo "t_sae_code3_ps = $&t_sae_code3_ps"
echo "t_sae_code4_ps = $&t_sae_code4_ps"
echo "t_sae_code5_ps = $&t_sae_code5_ps"
echo "t_sae_code6_ps = $&t_sae_code6_ps"
echo "t_sae_code7_ps = $&t_sae_code7_ps"
echo "step_ps = $&step_ps"
echo "t_sae_input1_ps = $&t_sae_input1_ps"
echo "t_sae_input2_ps = $&t_sae_input2_ps"
echo "t_sae_input3_ps = $&t_sae_input3_ps"
echo "input_spread_ps = $&input_spread_ps"
echo "t_sae_off_ps = $&t_sae_off_ps"
echo "i_idle_ua = $&i_idle_ua"
echo "i_cell_ua = $&i_cell_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
