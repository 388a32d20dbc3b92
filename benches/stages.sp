raven-quad read path by stage: wordline to sense enable split into replica line, detector, ramp, threshold and driver
.param code = 0
.include readrun_circuit.spice

.tran 5p 5n 0 10p

.control
foreach c 0 6
  alterparam code = $c
  reset
  run
  meas tran vtop find v(vdd) at=1n
  let half = vtop / 2
  let ramp_top = vtop - 0.05
  meas tran t_wl when v(wl0)=$&half rise=1
  meas tran t_rbl when v(rbl)=$&half fall=1
  meas tran t_hit when v(xsae.hit0)=$&half rise=1
  meas tran rbl_at_hit find v(rbl) at=t_hit
  meas tran t_ramp when v(xsae.ramp)=$&ramp_top fall=1
  meas tran t_thr when v(xsae.thr)=$&half rise=1
  meas tran ramp_at_thr find v(xsae.ramp) at=t_thr
  meas tran t_fire when v(xsae.fire_b)=$&half fall=1
  meas tran t_sae when v(sae)=$&half rise=1
  meas tran bl1 find v(sbl0) at=t_sae
  meas tran bl0 find v(sblb0) at=t_sae
  meas tran i_cell find i(vblr) at=4n
  let cell_ua = -i_cell * 1e6
  let replica_ps = (t_rbl - t_wl) * 1e12
  let detector_ps = (t_hit - t_rbl) * 1e12
  let ramp_start_ps = (t_ramp - t_hit) * 1e12
  let ramp_ps = (t_thr - t_ramp) * 1e12
  let latch_ps = (t_fire - t_thr) * 1e12
  let driver_ps = (t_sae - t_fire) * 1e12
  let total_ps = (t_sae - t_wl) * 1e12
  let split_mv = (bl1 - bl0) * 1000
  echo "code $c: cell $&cell_ua uA, replica $&replica_ps, detector $&detector_ps, ramp start $&ramp_start_ps, ramp $&ramp_ps, latch $&latch_ps, driver $&driver_ps, total $&total_ps ps, split $&split_mv mV, rbl at detector $&rbl_at_hit V, ramp at threshold $&ramp_at_thr V"
end
.endc
.end
