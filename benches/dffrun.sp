input register timing and charge per cycle
vreg vdd_reg 0 {vdd}

vin_clk src_clk 0 pwl(
+ 0.000n 0 3.000n 0 3.050n {vdd} 8.000n {vdd} 8.050n 0 11.000n 0
+ 11.050n {vdd} 16.000n {vdd} 16.050n 0 19.000n 0 19.050n {vdd} 24.000n {vdd}
+ 24.050n 0 27.000n 0 27.050n {vdd} 32.000n {vdd} 32.050n 0 35.000n 0
+ 35.050n {vdd} 40.000n {vdd} 40.050n 0 43.000n 0 43.050n {vdd} 48.000n {vdd}
+ 48.050n 0 51.000n 0 51.050n {vdd} 56.000n {vdd} 56.050n 0 62.000n 0
+ 62.050n {vdd} 72.000n {vdd} 72.050n 0 82.000n 0 82.050n {vdd} 92.000n {vdd}
+ 92.050n 0 102.000n 0 102.050n {vdd} 112.000n {vdd} 112.050n 0 122.000n 0
+ 122.050n {vdd} 132.000n {vdd} 132.050n 0 142.000n 0 142.050n {vdd} 152.000n {vdd}
+ 152.050n 0 162.000n 0 162.050n {vdd} 172.000n {vdd} 172.050n 0 182.000n 0
+ 182.050n {vdd} 192.000n {vdd} 192.050n 0 202.000n 0 202.050n {vdd} 212.000n {vdd}
+ 212.050n 0
+ )
vin_d src_d 0 pwl(
+ 0.000n 0 8.000n 0 8.050n {vdd} 11.300n {vdd} 11.350n 0 13.500n 0
+ 13.550n {vdd} 16.000n {vdd} 16.050n 0 19.300n 0 19.350n {vdd} 21.500n {vdd}
+ 21.550n 0 24.000n 0 24.050n {vdd} 27.300n {vdd} 27.350n 0 29.500n 0
+ 29.550n {vdd} 32.000n {vdd} 32.050n 0 35.300n 0 35.350n {vdd} 37.500n {vdd}
+ 37.550n 0 40.000n 0 40.050n {vdd} 43.300n {vdd} 43.350n 0 45.500n 0
+ 45.550n {vdd} 48.000n {vdd} 48.050n 0 51.300n 0 51.350n {vdd} 53.500n {vdd}
+ 53.550n 0 132.000n 0 132.050n {vdd} 152.000n {vdd} 152.050n 0 172.000n 0
+ 172.050n {vdd} 192.000n {vdd} 192.050n 0
+ )
rin_clk src_clk clk 50
rin_d src_d d 50

* decoder inputs on both outputs
xdut d clk q qb vdd_reg 0 rq_dff
cq q 0 12f
cqb qb 0 12f

.options klu
.save v(clk) v(q) v(vdd_reg) i(vreg) i(vin_clk)
.tran 20p 214n 0 100p

* d moves 3.0 ns before each edge and again 0.3 ns after it, then once more while clk is high
.control
run
meas tran supply find v(vdd_reg) at=1n
let half = supply / 2
let errors = 0
let expect = 1
let tcq_rise = 0
let tcq_fall = 0
let k = 0
while k < 6
  let t_edge = 11n + 8n * k
  let t_look = t_edge + 4.5n
  meas tran q_now find v(q) at=$&t_look
  if expect = 1
    if q_now < half
      let errors = errors + 1
    end
    meas tran tcq when v(q)=$&half rise=1 td=$&t_edge
  else
    if q_now > half
      let errors = errors + 1
    end
    meas tran tcq when v(q)=$&half fall=1 td=$&t_edge
  end
  let delay = (tcq - t_edge - 25p) * 1e12
  if expect = 1
    if delay > tcq_rise
      let tcq_rise = delay
    end
  else
    if delay > tcq_fall
      let tcq_fall = delay
    end
  end
  let expect = 1 - expect
  let k = k + 1
end
meas tran q_pin integ i(vin_clk) from=61.5n to=63.5n
meas tran q_clock integ i(vreg) from=64n to=124n
meas tran q_data integ i(vreg) from=144n to=204n
let clock_fc = -q_clock / 3 * 1e15
let data_fc = -(q_data - q_clock) / 3 * 1e15
let clk_pin_fc = -q_pin * 1e15
echo clk_pin_fc = $&clk_pin_fc
echo errors = $&errors
echo tcq_rise_ps = $&tcq_rise
echo tcq_fall_ps = $&tcq_fall
echo clock_fc = $&clock_fc
echo toggle_fc = $&data_fc
.endc
.end
