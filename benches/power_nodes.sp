raven-quad power breakdown at 50 mhz by node of the clock generator and the block select
.include raven_quad_nodes.spice
.include rq_clock_generator_nodes.spice
.include rq_block_select_nodes.spice
.include ../trim/codes.spice
.include power_stimulus.spice

* one access a clock cycle
.param cycle = 20n

vtrim0 src_trim0 0 {vdd * trim_bit0}
vtrim1 src_trim1 0 {vdd * trim_bit1}
vtrim2 src_trim2 0 {vdd * trim_bit2}
rtrim0 src_trim0 trim0 50
rtrim1 src_trim1 trim1 50
rtrim2 src_trim2 trim2 50

xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2
+ vdd_registers vdd_clock vdd_predecoder vdd_select vdd_wordline vdd_subblocks
+ vdd_timer vdd_sense vdd_output vdd_write 0 raven_quad_nodes

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

vregisters vdd_registers 0 {vdd}
vclock vdd_clock 0 {vdd}
vpredecoder vdd_predecoder 0 {vdd}
vselect vdd_select 0 {vdd}
vwordline vdd_wordline 0 {vdd}
vsubblocks vdd_subblocks 0 {vdd}
vtimer vdd_timer 0 {vdd}
vsense vdd_sense 0 {vdd}
voutput vdd_output 0 {vdd}
vwrite vdd_write 0 {vdd}

.options klu
.save i(vregisters) i(vclock) i(vpredecoder) i(vselect) i(vwordline) i(vsubblocks)
+ i(vtimer) i(vsense) i(voutput) i(vwrite)
.include power_nodes_measures.spice
.tran 50p {t_stop} 0 250p
.meas tran registers_ua avg par('-i(vregisters)*1e6') from={measure_from} to={t_stop}
.meas tran clock_ua avg par('-i(vclock)*1e6') from={measure_from} to={t_stop}
.meas tran predecoder_ua avg par('-i(vpredecoder)*1e6') from={measure_from} to={t_stop}
.meas tran select_ua avg par('-i(vselect)*1e6') from={measure_from} to={t_stop}
.meas tran wordline_ua avg par('-i(vwordline)*1e6') from={measure_from} to={t_stop}
.meas tran subblocks_ua avg par('-i(vsubblocks)*1e6') from={measure_from} to={t_stop}
.meas tran timer_ua avg par('-i(vtimer)*1e6') from={measure_from} to={t_stop}
.meas tran sense_ua avg par('-i(vsense)*1e6') from={measure_from} to={t_stop}
.meas tran output_ua avg par('-i(voutput)*1e6') from={measure_from} to={t_stop}
.meas tran write_ua avg par('-i(vwrite)*1e6') from={measure_from} to={t_stop}
.meas tran total_ua param='registers_ua+clock_ua+predecoder_ua+select_ua+wordline_ua+subblocks_ua+timer_ua+sense_ua+output_ua+write_ua'
.meas tran power_uw param='total_ua*vdd'
.meas tran cycle_ns param='cycle*1e9'
.end
