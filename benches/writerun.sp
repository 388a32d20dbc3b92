write through one sub-block, word 0 flipped on every write
vdd vdd 0 {vdd}
vwr vdd_wr 0 {vdd}

vin_wr_en src_wr_en 0 pwl(
+ 0.000n 0 6.000n 0 6.100n {vdd} 10.500n {vdd} 10.600n 0 26.000n 0
+ 26.100n {vdd} 30.500n {vdd} 30.600n 0 46.000n 0 46.100n {vdd} 50.500n {vdd}
+ 50.600n 0 66.000n 0 66.100n {vdd} 70.500n {vdd} 70.600n 0
+ )
vin_wmux src_wmux 0 pwl(
+ 0.000n 0 6.150n 0 6.250n {vdd} 10.650n {vdd} 10.750n 0 26.150n 0
+ 26.250n {vdd} 30.650n {vdd} 30.750n 0 46.150n 0 46.250n {vdd} 50.650n {vdd}
+ 50.750n 0 66.150n 0 66.250n {vdd} 70.650n {vdd} 70.750n 0
+ )
vin_wl src_wl 0 pwl(
+ 0.000n 0 6.200n 0 6.300n {vdd} 10.600n {vdd} 10.700n 0 26.200n 0
+ 26.300n {vdd} 30.600n {vdd} 30.700n 0 46.200n 0 46.300n {vdd} 50.600n {vdd}
+ 50.700n 0 66.200n 0 66.300n {vdd} 70.600n {vdd} 70.700n 0
+ )
vin_pre src_pre 0 pwl(
+ 0.000n 0 5.900n 0 6.000n {vdd} 10.800n {vdd} 10.900n 0 25.900n 0
+ 26.000n {vdd} 30.800n {vdd} 30.900n 0 45.900n 0 46.000n {vdd} 50.800n {vdd}
+ 50.900n 0 65.900n 0 66.000n {vdd} 70.800n {vdd} 70.900n 0
+ )
vin_d0 src_d0 0 pwl(
+ 0.000n 0 5.200n 0 5.300n {vdd} 25.200n {vdd} 25.300n 0 45.200n 0
+ 45.300n {vdd} 65.200n {vdd} 65.300n 0
+ )
vin_d1 src_d1 0 pwl(
+ 0.000n {vdd} 5.200n {vdd} 5.300n 0 25.200n 0 25.300n {vdd} 45.200n {vdd}
+ 45.300n 0 65.200n 0 65.300n {vdd}
+ )
vin_d2 src_d2 0 pwl(
+ 0.000n 0 5.200n 0 5.300n {vdd} 25.200n {vdd} 25.300n 0 45.200n 0
+ 45.300n {vdd} 65.200n {vdd} 65.300n 0
+ )
vin_d3 src_d3 0 pwl(
+ 0.000n {vdd} 5.200n {vdd} 5.300n 0 25.200n 0 25.300n {vdd} 45.200n {vdd}
+ 45.300n 0 65.200n 0 65.300n {vdd}
+ )
vin_d4 src_d4 0 pwl(
+ 0.000n 0 5.200n 0 5.300n {vdd} 25.200n {vdd} 25.300n 0 45.200n 0
+ 45.300n {vdd} 65.200n {vdd} 65.300n 0
+ )
vin_d5 src_d5 0 pwl(
+ 0.000n {vdd} 5.200n {vdd} 5.300n 0 25.200n 0 25.300n {vdd} 45.200n {vdd}
+ 45.300n 0 65.200n 0 65.300n {vdd}
+ )
vin_d6 src_d6 0 pwl(
+ 0.000n 0 5.200n 0 5.300n {vdd} 25.200n {vdd} 25.300n 0 45.200n 0
+ 45.300n {vdd} 65.200n {vdd} 65.300n 0
+ )
vin_d7 src_d7 0 pwl(
+ 0.000n {vdd} 5.200n {vdd} 5.300n 0 25.200n 0 25.300n {vdd} 45.200n {vdd}
+ 45.300n 0 65.200n 0 65.300n {vdd}
+ )
rin_wr_en src_wr_en wr_en 50
rin_wmux src_wmux wmux 50
rin_wl src_wl wl0 50
rin_pre src_pre pre_b 50
rin_d0 src_d0 d0 50
rin_d1 src_d1 d1 50
rin_d2 src_d2 d2 50
rin_d3 src_d3 d3 50
rin_d4 src_d4 d4 50
rin_d5 src_d5 d5 50
rin_d6 src_d6 d6 50
rin_d7 src_d7 d7 50

* read mux off, sense lines at vdd
xsub wl0 0 0 0 0 0 0 0 0 pre_b vdd wmux
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wdb0 wdb1 wdb2 wdb3 wdb4 wdb5 wdb6 wdb7 rbl vdd 0 rq_subblock

xwd0 d0 wr_en wd0 wdb0 vdd_wr 0 rq_write_driver
xwd1 d1 wr_en wd1 wdb1 vdd_wr 0 rq_write_driver
xwd2 d2 wr_en wd2 wdb2 vdd_wr 0 rq_write_driver
xwd3 d3 wr_en wd3 wdb3 vdd_wr 0 rq_write_driver
xwd4 d4 wr_en wd4 wdb4 vdd_wr 0 rq_write_driver
xwd5 d5 wr_en wd5 wdb5 vdd_wr 0 rq_write_driver
xwd6 d6 wr_en wd6 wdb6 vdd_wr 0 rq_write_driver
xwd7 d7 wr_en wd7 wdb7 vdd_wr 0 rq_write_driver

* write-line wire and the mux legs of the three idle sub-blocks, bit 0 only; the other bits carry the wire
cwd0 wd0 0 30f
cwdb0 wdb0 0 30f
xiwd1 wd0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiwd2 wd0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiwd3 wd0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiwdb1 wdb0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiwdb2 wdb0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xiwdb3 wdb0 0 vdd 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwd1 wd1 0 30f
cwdb1 wdb1 0 30f
cwd2 wd2 0 30f
cwdb2 wdb2 0 30f
cwd3 wd3 0 30f
cwdb3 wdb3 0 30f
cwd4 wd4 0 30f
cwdb4 wdb4 0 30f
cwd5 wd5 0 30f
cwdb5 wdb5 0 30f
cwd6 wd6 0 30f
cwdb6 wdb6 0 30f
cwd7 wd7 0 30f
cwdb7 wdb7 0 30f

.options klu
.save v(vdd) v(wl0) v(wd0) v(xsub.bl0) v(xsub.blb0)
+ v(xsub.xcell_0_0_q) v(xsub.xcell_0_1_q) v(xsub.xcell_0_2_q) v(xsub.xcell_0_3_q)
+ v(xsub.xcell_0_4_q) v(xsub.xcell_0_5_q) v(xsub.xcell_0_6_q) v(xsub.xcell_0_7_q)
+ i(vwr) i(vin_wr_en) i(vin_d0)
.tran 20p 85n 0 100p

* word 0 takes 0x55, 0xaa, 0x55, 0xaa; bit j of the word lands on q of cell j
* the first write may find the cell already set, so its flip is not timed
.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
let flip_max = 0
let droop_max = 0
let k = 0
while k < 4
  let t_write = 5n + 20n * k
  let t_look = t_write + 8n
  let word = 85 + 85 * (k % 2)
  meas tran q_now find v(xsub.xcell_0_0_q) at=$&t_look
  if (q_now > half) ne (floor(word / 1) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_1_q) at=$&t_look
  if (q_now > half) ne (floor(word / 2) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_2_q) at=$&t_look
  if (q_now > half) ne (floor(word / 4) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_3_q) at=$&t_look
  if (q_now > half) ne (floor(word / 8) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_4_q) at=$&t_look
  if (q_now > half) ne (floor(word / 16) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_5_q) at=$&t_look
  if (q_now > half) ne (floor(word / 32) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_6_q) at=$&t_look
  if (q_now > half) ne (floor(word / 64) % 2)
    let errors = errors + 1
  end
  meas tran q_now find v(xsub.xcell_0_7_q) at=$&t_look
  if (q_now > half) ne (floor(word / 128) % 2)
    let errors = errors + 1
  end
  meas tran t_wl when v(wl0)=$&half rise=1 td=$&t_write
  if k % 2 = 0
    meas tran t_flip when v(xsub.xcell_0_0_q)=$&half rise=1 td=$&t_write
  else
    meas tran t_flip when v(xsub.xcell_0_0_q)=$&half fall=1 td=$&t_write
  end
  let flip = t_flip - t_wl
  if k > 0 and flip > flip_max
    let flip_max = flip
  end
  meas tran v_bl find v(xsub.bl0) at=$&t_look
  meas tran v_blb find v(xsub.blb0) at=$&t_look
  let droop = supply - v_bl
  if supply - v_blb > droop
    let droop = supply - v_blb
  end
  if droop > droop_max
    let droop_max = droop
  end
  let k = k + 1
end

* charge per write, averaged over the last three
meas tran q_wr integ i(vwr) from=25n to=85n
meas tran q_en integ i(vin_wr_en) from=45.5n to=47.5n
let write_fc = -q_wr / 24 * 1e15
let wr_en_fc = -q_en * 1e15
let flip_ps = flip_max * 1e12
let droop_mv = droop_max * 1000
echo errors = $&errors
echo flip_ps = $&flip_ps
echo droop_mv = $&droop_mv
echo write_fc = $&write_fc
echo wr_en_fc = $&wr_en_fc
.endc
.end
