raven-quad read energy against every sub-block enabled
.include dut.spice
.include raven_quad_allblocks.spice
.include rq_block_select_all.spice
.include energy_stimulus.spice

vdd vdd_macro 0 {vdd}
vdd_all vdd_all 0 {vdd}

xall clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 trim0 trim1 trim2 vdd_all 0 raven_quad_allblocks
cqa0 qa0 0 20f
cqa1 qa1 0 20f
cqa2 qa2 0 20f
cqa3 qa3 0 20f
cqa4 qa4 0 20f
cqa5 qa5 0 20f
cqa6 qa6 0 20f
cqa7 qa7 0 20f

.options klu
.save i(vdd) i(vdd_all)
.tran 50p {t_stop} 0 250p
.meas tran q_part integ i(vdd) from={measure_from} to={t_stop}
.meas tran q_all integ i(vdd_all) from={measure_from} to={t_stop}
.meas tran read_energy_pj param='-q_part * vdd * 1e12 / 8'
.meas tran read_energy_all_pj param='-q_all * vdd * 1e12 / 8'
.meas tran read_energy_ratio_pct param='100 * q_part / q_all'
.end
