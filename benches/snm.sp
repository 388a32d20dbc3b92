read static noise margin of rq_bitcell
* wordline and both bitlines held at vdd, as in a read
vdd vdd 0 {vdd}

* two copies of the cell, each with one storage node forced so the loop is open
x1 vdd vdd vdd vdd 0 rq_bitcell
x2 vdd vdd vdd vdd 0 rq_bitcell

* force each curve onto the 45-degree line v(q) - v(qb) = k, with k = s*vdd
* so both curves are read at the same rotated coordinate
vs s 0 0
bqb1 x1.qb 0 v = v(x1.q) - v(s)*{vdd}
bq2 x2.q 0 v = v(x2.qb) + v(s)*{vdd}

.dc vs -1 1 0.001

.control
run
* along a line of slope one the two curves lie 2*side apart in q + qb
let gap = (v(x1.q) + v(x1.qb) - v(x2.q) - v(x2.qb))/2

* count a lobe only where both forced nodes are inside the rails and the
* curves are the right way round, so a monostable cell reads zero, not its crossed tails
let inside = (v(x1.qb) ge 0) and (v(x1.qb) le v(vdd)) and (v(x2.q) ge 0) and (v(x2.q) le v(vdd))
let lobe_high = vecmax(gap * inside * (v(s) gt 0))
let lobe_low = vecmax(-gap * inside * (v(s) lt 0))
let snm = 1000*lobe_high
if lobe_low < lobe_high
  let snm = 1000*lobe_low
end
echo "read_snm_mv = $&snm"
.endc
.end
