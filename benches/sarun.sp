sense amplifier and output latch, one bit, split near 80 mV
.param icell=40u

vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}
vout vdd_out 0 {vdd}

vpre src_pre 0 pwl(
+ 0.000n 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0 25.000n 0
+ 25.100n {vdd} 30.000n {vdd} 30.100n 0 45.000n 0 45.100n {vdd} 50.000n {vdd}
+ 50.100n 0 65.000n 0 65.100n {vdd} 70.000n {vdd} 70.100n 0
+ )
vmux src_mux 0 pwl(
+ 0.000n {vdd} 5.000n {vdd} 5.100n 0 5.750n 0 5.850n {vdd} 25.000n {vdd}
+ 25.100n 0 25.750n 0 25.850n {vdd} 45.000n {vdd} 45.100n 0 45.750n 0
+ 45.850n {vdd} 65.000n {vdd} 65.100n 0 65.750n 0 65.850n {vdd}
+ )
vsae src_sae 0 pwl(
+ 0.000n 0 5.650n 0 5.750n {vdd} 11.500n {vdd} 11.600n 0 25.650n 0
+ 25.750n {vdd} 31.500n {vdd} 31.600n 0 45.650n 0 45.750n {vdd} 51.500n {vdd}
+ 51.600n 0 65.650n 0 65.750n {vdd} 71.500n {vdd} 71.600n 0
+ )
icell_bl bl 0 pwl(
+ 0.000n 0 5.300n 0 5.350n {icell} 5.850n {icell} 5.900n 0 45.300n 0
+ 45.350n {icell} 45.850n {icell} 45.900n 0
+ )
icell_blb blb 0 pwl(
+ 0.000n 0 25.300n 0 25.350n {icell} 25.850n {icell} 25.900n 0 65.300n 0
+ 65.350n {icell} 65.850n {icell} 65.900n 0
+ )

rpre src_pre pre_b 50
rspre src_pre spre_b 50
rmux src_mux rmux_b 50
rsae src_sae sae 50

* local bitline pair with its precharge, the cell as a current
xpbl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cbl bl 0 7f
cblb blb 0 7f

* selected read mux leg and three idle ones
xml bl rmux_b sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr blb rmux_b sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil1 vdd vdd sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil2 vdd vdd sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil3 vdd vdd sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir1 vdd vdd sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir2 vdd vdd sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir3 vdd vdd sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
csbl sbl 0 15f
csblb sblb 0 15f

xsa sbl sblb sae spre_b set rst vdd_sa 0 rq_sense_amp
xout set rst q vdd_out 0 rq_output_latch
cq q 0 20f

.options klu
.save v(sbl) v(sblb) v(sae) v(q) v(vdd) i(vsa) i(vout) i(vsae) i(vpre)
.tran 10p 85n 0 50p

* reads alternate between the two lines, so q changes on every read
* sae falls 1.5 ns after the precharge returns, as the timer's hold latch lets it
.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
let split_min = 1
let split_max = 0
let delay_max = 0
let k = 0
while k < 4
  let t_read = 5n + 20n * k
  let t_look = t_read + 4n
  meas tran t_sae when v(sae)=$&half rise=1 td=$&t_read
  meas tran v_bl find v(sbl) at=$&t_sae
  meas tran v_blb find v(sblb) at=$&t_sae
  let split = abs(v_bl - v_blb)
  if split < split_min
    let split_min = split
  end
  if split > split_max
    let split_max = split
  end
  meas tran q_now find v(q) at=$&t_look
  if k % 2 = 0
    if q_now > half
      let errors = errors + 1
    end
    meas tran t_q when v(q)=$&half fall=1 td=$&t_sae
  else
    if q_now < half
      let errors = errors + 1
    end
    meas tran t_q when v(q)=$&half rise=1 td=$&t_sae
  end
  if k > 0
    let delay = t_q - t_sae
    if delay > delay_max
      let delay_max = delay
    end
  end
  let k = k + 1
end

* sense node from the slope of the falling line before sense enable, icell = 40 uA
meas tran v_a find v(sbl) at=45.55n
meas tran v_b find v(sbl) at=45.65n
let node_ff = 40u * 0.1n / (v_a - v_b) * 1e15

* charge per read, averaged over the last three
meas tran q_sa integ i(vsa) from=25n to=85n
meas tran q_out integ i(vout) from=25n to=85n
meas tran q_sae integ i(vsae) from=25n to=85n
meas tran q_pre integ i(vpre) from=25n to=85n
let sa_fc = -q_sa / 3 * 1e15
let out_fc = -q_out / 3 * 1e15
let split_min_mv = split_min * 1000
let split_max_mv = split_max * 1000
let sae_q_ps = delay_max * 1e12
echo errors = $&errors
echo split_min_mv = $&split_min_mv
echo split_max_mv = $&split_max_mv
echo sae_q_ps = $&sae_q_ps
echo node_ff = $&node_ff
echo sa_fc = $&sa_fc
echo out_fc = $&out_fc
.endc
.end
