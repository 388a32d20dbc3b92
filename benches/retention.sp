raven-quad data retention with the supply at 1.2 v
.include dut.spice
.include hold_stimulus.spice
.include hold_ic.spice

* supply drops to the retention level while the clock is stopped, then returns
vdd vdd_macro 0 pwl(0 {vdd} {hold_from + 5n} {vdd} {hold_from + 10n} 1.2 {hold_from + 40n} 1.2 {hold_from + 45n} {vdd})

.options klu
.tran 50p {t_stop} 0 250p

.control
run
.include retention_checks.spice
.endc
.end
