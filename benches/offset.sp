sense amplifier input offset
.param dv=0

vdd vdd 0 {vdd}

* bitline levels, common mode 50 mV below vdd
vbl bls 0 {vdd-0.05+dv/2}
vblb blbs 0 {vdd-0.05-dv/2}
rbl bls bl 2k
rblb blbs blb 2k
cbl bl 0 10f
cblb blb 0 10f

vpre pre 0 pwl(0 0 1n 0 1.05n {vdd})
vsae sa 0 pwl(0 0 4n 0 4.05n {vdd})
vmux mux 0 pwl(0 0 4n 0 4.05n {vdd})
rpre pre spre_b 50
rsae sa sae 50
rmux mux rmux_b 50

* read mux leg
xml bl rmux_b sbl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr blb rmux_b sblb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
csbl sbl 0 15f
csblb sblb 0 15f

xsa sbl sblb sae spre_b set rst vdd 0 rq_sense_amp

* binary search on dv. The decision is read on the latch nodes, because near
* the flip both outputs stay high for a while.

.control
let lo = -0.08
let hi = 0.08
let step = 0
while step < 14
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 5p 5.5n 0 20p
  meas tran vsbl find v(xsa.la) at=5.4n
  meas tran vsblb find v(xsa.lb) at=5.4n
  if vsbl > vsblb
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset = 500 * (lo + hi)
echo offset_mv = $&offset
.endc
.end
