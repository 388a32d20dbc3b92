raven-quad read path through the real control at the production code, one mismatch sample a run
.include periphery.spice
.include rq_slice.spice
.include ../trim/codes.spice
.include readpath_stimulus.spice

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

* read current of one cell into a bitline held at vdd, for the sense-node capacitance
vblr blr 0 {vdd}
xcellr blr vdd xdut.wl0_0 vdd 0 rq_bitcell
.ic v(xcellr.q)=0 v(xcellr.qb)={vdd}

.options klu
.save v(clk) v(xdut.sae) v(xdut.wl0_0) i(vblr)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.sbl0) v(xdut.sblb0) v(xdut.sbl1) v(xdut.sblb1) v(xdut.sbl2) v(xdut.sblb2) v(xdut.sbl3) v(xdut.sblb3)
+ v(xdut.sbl4) v(xdut.sblb4) v(xdut.sbl5) v(xdut.sblb5) v(xdut.sbl6) v(xdut.sblb6) v(xdut.sbl7) v(xdut.sblb7)
.csparam half = {vdd / 2}
.csparam t_first = {read_first}
.csparam t_second = {read_second}
.csparam t_end = {t_stop}

.control
tran 20p $&t_end 0 100p

* word 0 holds 0x55 (odd bits low), word 1 0xaa
let lowest = 1
let highest = 0
let wrong = 0
foreach read 0 1
  if $read eq 0
    let t_edge = t_first
    let t_look = t_second - 0.1n
    let odd_high = 0
  else
    let t_edge = t_second
    let t_look = t_end - 0.1n
    let odd_high = 1
  end
  meas tran tsae when v(xdut.sae)=$&half rise=1 from=$&t_edge
  foreach j 0 1 2 3 4 5 6 7
    meas tran vt find v(xdut.sbl$j) at=$&tsae
    meas tran vc find v(xdut.sblb$j) at=$&tsae
    meas tran vq find v(q$j) at=$&t_look
    let high = (($j % 2) eq 1) eq (odd_high eq 1)
    let split = (vt - vc) * (2 * high - 1)
    if split lt lowest
      let lowest = split
    end
    if split gt highest
      let highest = split
    end
    let wrong = wrong + ((vq gt half) ne high)
  end
end
meas tran twl when v(xdut.wl0_0)=$&half rise=1 from=$&t_first
meas tran tsae0 when v(xdut.sae)=$&half rise=1 from=$&t_first
meas tran iread find i(vblr) at=$&tsae0
let wl_sae_ps = (tsae0 - twl) * 1e12
let split_min_mv = lowest * 1000
let split_max_mv = highest * 1000
let i_cell_ua = -iread * 1e6
echo "wl_sae_ps = $&wl_sae_ps"
echo "split_min_mv = $&split_min_mv"
echo "split_max_mv = $&split_max_mv"
echo "i_cell_ua = $&i_cell_ua"
echo "errors = $&wrong"
.endc
.end
