raven-quad power at 50 mhz, alternating write and read
.include dut.spice
.include power_stimulus.spice

vdd vdd_macro 0 {vdd}

.options klu
.save i(vdd)
.tran 50p {t_stop} 0 250p
.meas tran i_avg avg i(vdd) from={measure_from} to={t_stop}
.meas tran power_uw param='-i_avg * vdd * 1e6'
.end
