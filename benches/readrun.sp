raven-quad read path block run: split and sae timing against the trim code
.param code = 0
.include readrun_circuit.spice

.tran 5p 5n 0 10p

.control
let codes = vector(8)
let t_sae = vector(8)
let split1 = vector(8)
let split0 = vector(8)
let k = 0
while k lt 8
  alterparam code = $&k
  reset
  run
  meas tran vtop find v(vdd) at=1n
  let half = vtop / 2
  meas tran twl when v(wl0)=$&half rise=1
  meas tran tsae when v(sae)=$&half rise=1
  meas tran tsae10 when v(sae)=0.1*$&vtop rise=1
  meas tran tsae90 when v(sae)=0.9*$&vtop rise=1
  meas tran s1 find v(sbl0) at=$&tsae
  meas tran s1b find v(sblb0) at=$&tsae
  meas tran s0 find v(sbl1) at=$&tsae
  meas tran s0b find v(sblb1) at=$&tsae
  let t_sae[k] = (tsae - twl) * 1e12
  let split1[k] = (s1 - s1b) * 1000
  let split0[k] = (s0b - s0) * 1000
  let k = k + 1
end
let wl_sae_code0_ps = t_sae[0]
let wl_sae_code6_ps = t_sae[6]
let split_code0_mv = split1[0]
let split_code6_mv = split1[6]
let step_ps = (t_sae[7] - t_sae[0]) / 7
let step_mv = (split1[7] - split1[0]) / 7
let sae_rise_ps = (tsae90 - tsae10) * 1e12
let slope_mv_per_ps = (split1[6] - split1[0]) / (t_sae[6] - t_sae[0])
meas tran icell find i(vblr) at=4n
let i_cell_ua = -icell * 1e6
let c_sense_ff = i_cell_ua / slope_mv_per_ps
print t_sae split1 split0
echo "wl_sae_code0_ps = $&wl_sae_code0_ps"
echo "wl_sae_code6_ps = $&wl_sae_code6_ps"
echo "split_code0_mv = $&split_code0_mv"
echo "split_code6_mv = $&split_code6_mv"
echo "step_ps = $&step_ps"
echo "step_mv = $&step_mv"
echo "slope_mv_per_ps = $&slope_mv_per_ps"
echo "sae_rise_ps = $&sae_rise_ps"
echo "i_cell_ua = $&i_cell_ua"
echo "c_sense_ff = $&c_sense_ff"
.endc
.end
