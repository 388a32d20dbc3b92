* short transistor read for the read model: one sub-block through the real clock
* generator, block select and precharge at the production code; words 0 (0x55)
* and 1 (0xaa) are written, then read; codes.spice and readpath_stimulus.spice come first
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
.save v(xdut.sae) v(xdut.wl0_0) v(xdut.wl0_1)
+ v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3)
+ v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)

.csparam half = {vdd / 2}
.csparam t_first = {read_first}
.csparam t_second = {read_second}
.csparam t_end = {t_stop}
.csparam applied_code = {trim_code}

.control
tran 10p $&t_end 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_read.dat v(xdut.wl0_0) v(xdut.wl0_1) v(xdut.sae) v(xdut.sbl0) v(xdut.sblb0)
echo "applied_code = $&applied_code"
foreach read 0 1
  if $read eq 0
    let t_edge = t_first - 0.5n
    meas tran twl when v(xdut.wl0_0)=$&half rise=1 from=$&t_edge
  else
    let t_edge = t_second - 0.5n
    meas tran twl when v(xdut.wl0_1)=$&half rise=1 from=$&t_edge
  end
  meas tran tsae when v(xdut.sae)=$&half rise=1 from=$&t_edge
  let wl_sae = (tsae - twl) * 1e12
  echo "read$read wl_sae_ps = $&wl_sae"
  foreach j 0 1 2 3 4 5 6 7
    meas tran vt find v(xdut.sbl$j) at=$&tsae
    meas tran vc find v(xdut.sblb$j) at=$&tsae
    let split = (vt - vc) * 1000
    echo "read$read bit$j split_mv = $&split"
  end
end
.endc
