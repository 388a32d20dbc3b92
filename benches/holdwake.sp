raven-quad sense-enable delay of the cen-hold read and of the first read after standby
.include periphery.spice
.include rq_slice.spice
.include ../trim/codes.spice
.include holdwake_stimulus.spice

vtrim0 src_trim0 0 {vdd * trim_bit0}
vtrim1 src_trim1 0 {vdd * trim_bit1}
vtrim2 src_trim2 0 {vdd * trim_bit2}
rtrim0 src_trim0 trim0 50
rtrim1 src_trim1 trim1 50
rtrim2 src_trim2 trim2 50

xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd_macro 0 rq_slice

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

vdd vdd_macro 0 {vdd}

.options klu
.save v(clk) v(xdut.sae) v(q0) v(q1)

.csparam half = {vdd / 2}
.csparam code = {trim_code}
.csparam t_word0 = {ordinary_word0}
.csparam t_word1 = {ordinary_word1}
.csparam t_hold = {hold_read}
.csparam t_wake = {wake_read}
.csparam t_end = {t_stop}

* the production code, then one step away from it for the size of a step;
* the 10 ps largest step puts the sense-enable edge within a few ps
.control
let delays = vector(8)
let errors = 0
let k = 0
while k lt 2
  if k eq 1
    if code lt 7
      let other = code + 1
    else
      let other = code - 1
    end
    alterparam trim_code = $&other
    reset
  end
  tran 5p $&t_end 0 10p
  * clk to sae, ordinary reads of words 0 and 1, the cen-hold read, the read after standby
  meas tran c0 when v(clk)=$&half rise=1 from=$&t_word0
  meas tran s0 when v(xdut.sae)=$&half rise=1 from=$&t_word0
  meas tran c1 when v(clk)=$&half rise=1 from=$&t_word1
  meas tran s1 when v(xdut.sae)=$&half rise=1 from=$&t_word1
  meas tran ch when v(clk)=$&half rise=1 from=$&t_hold
  meas tran sh when v(xdut.sae)=$&half rise=1 from=$&t_hold
  meas tran cw when v(clk)=$&half rise=1 from=$&t_wake
  meas tran sw when v(xdut.sae)=$&half rise=1 from=$&t_wake
  let delays[4 * k] = (s0 - c0) * 1e12
  let delays[4 * k + 1] = (s1 - c1) * 1e12
  let delays[4 * k + 2] = (sh - ch) * 1e12
  let delays[4 * k + 3] = (sw - cw) * 1e12
  * word 0 holds 0x55 and word 1 0xaa: bit 0 is 1 then 0, bit 1 is 0 then 1
  meas tran q0e find v(q0) at=$&t_end
  meas tran q1e find v(q1) at=$&t_end
  let late = t_wake + 7.9n
  meas tran q0w find v(q0) at=$&late
  meas tran q1w find v(q1) at=$&late
  let errors = errors + (q0w lt half) + (q1w gt half) + (q0e gt half) + (q1e lt half)
  let k = k + 1
end
print delays
let ordinary0_ps = delays[0]
let ordinary1_ps = delays[1]
let sae_shift_hold_ps = delays[2] - delays[1]
let sae_shift_wake_ps = delays[3] - delays[0]
let step_ps = abs(delays[5] - delays[1])
let hold_steps = abs(sae_shift_hold_ps) / step_ps
let wake_steps = abs(sae_shift_wake_ps) / step_ps
echo "ordinary0_ps = $&ordinary0_ps"
echo "ordinary1_ps = $&ordinary1_ps"
echo "sae_shift_hold_ps = $&sae_shift_hold_ps"
echo "sae_shift_wake_ps = $&sae_shift_wake_ps"
echo "step_ps = $&step_ps"
echo "hold_steps = $&hold_steps"
echo "wake_steps = $&wake_steps"
echo "errors = $&errors"
.endc
.end
