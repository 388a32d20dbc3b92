raven-quad standby leakage, checkerboard held, clock stopped
.include dut.spice
.include hold_stimulus.spice
.include hold_ic.spice

vdd vdd_macro 0 {vdd}

* supply current of the macro alone; inputs are held at rails through their sources
.options klu
.save i(vdd)
.tran 50p {t_stop} 0 250p
.meas tran i_avg avg i(vdd) from={t_stop - 20n} to={t_stop}
.meas tran leakage_ua param='-i_avg * 1e6'
.end
