raven-quad input registers against the clock delay, with the real clock and block select loads

vdd vdd 0 {vdd}

* edges at 3 + 8 k ns: deselect, write block 1 row 5, read block 2 row 2,
* write block 2 row 5, deselect, read block 1 row 2, deselect
vin_clk src_clk 0 pulse(0 {vdd} 3n 50p 50p 4.95n 8n)
rin_clk src_clk clk 50
* cen rises at its 0.3 ns hold after the last read
vin_cen src_cen 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 32n 0 32.05n {vdd} 40n {vdd} 40.05n 0 43.3n 0 43.35n {vdd})
rin_cen src_cen cen 50
vin_wen src_wen 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 40n 0 40.05n {vdd})
rin_wen src_wen wen 50
* a0 and a2 move together
vin_a0 src_a0 0 pwl(0 0 8n 0 8.05n {vdd} 16n {vdd} 16.05n 0 24n 0 24.05n {vdd} 40n {vdd} 40.05n 0)
rin_a0 src_a0 a0 50
rin_a2 src_a0 a2 50
vin_a1 src_a1 0 pwl(0 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 40n 0 40.05n {vdd})
rin_a1 src_a1 a1 50
vin_a3 src_a3 0 pwl(0 0 8n 0 8.05n {vdd} 16n {vdd} 16.05n 0 40n 0 40.05n {vdd})
rin_a3 src_a3 a3 50
vin_a4 src_a4 0 pwl(0 0 16n 0 16.05n {vdd} 40n {vdd} 40.05n 0)
rin_a4 src_a4 a4 50
* data 0xff, then 0x00 from the second write
vin_d src_d 0 pwl(0 0 8n 0 8.05n {vdd} 24n {vdd} 24.05n 0)
rin_d0 src_d d0 50
rin_d1 src_d d1 50
rin_d2 src_d d2 50
rin_d3 src_d d3 50
rin_d4 src_d d4 50
rin_d5 src_d d5 50
rin_d6 src_d d6 50
rin_d7 src_d d7 50

* input registers and control as in the macro
xrcen cen clk cen_q en vdd 0 rq_dff
xrwen wen clk rd wr vdd 0 rq_dff
xra0 a0 clk ra0 ra0b vdd 0 rq_dff
xra1 a1 clk ra1 ra1b vdd 0 rq_dff
xra2 a2 clk ra2 ra2b vdd 0 rq_dff
xra3 a3 clk ra3 ra3b vdd 0 rq_dff
xra4 a4 clk ra4 ra4b vdd 0 rq_dff
xclock clk en rd wr sae rd_acc spre_b pre_off wl_en rmux_en wr_en vdd 0 rq_clock_generator
xrow ra0 ra0b ra1 ra1b ra2 ra2b row0 row1 row2 row3 row4 row5 row6 row7 vdd 0 rq_predecoder
xblock ra3 ra3b ra4 ra4b pre_off rmux_en wr_en wl_en rd pre_b0 pre_b1 pre_b2 pre_b3 rmux_b0 rmux_b1 rmux_b2 rmux_b3
+ wmux0 wmux1 wmux2 wmux3 blk0 blk1 blk2 blk3 dblk0 dblk1 dblk2 dblk3 vdd 0 rq_block_select

* replica lines held precharged, so sae never fires and only the opening of the windows is timed
xsae vdd vdd vdd vdd 0 0 0 rd_acc sae vdd 0 rq_sae_timer

* data bits
.subckt race_bit d clk wr_en sae spre_b vdd vss
xreg d clk rdat rdatb vdd vss rq_dff
xwd rdat wr_en wd wdb vdd vss rq_write_driver
xsa sbl sblb sae spre_b set rst vdd vss rq_sense_amp
cwwd wd vss 30f
cwwdb wdb vss 30f
cwsbl sbl vss 15f
cwsblb sblb vss 15f
.ends race_bit
xbit0 d0 clk wr_en sae spre_b vdd 0 race_bit
xbit1 d1 clk wr_en sae spre_b vdd 0 race_bit
xbit2 d2 clk wr_en sae spre_b vdd 0 race_bit
xbit3 d3 clk wr_en sae spre_b vdd 0 race_bit
xbit4 d4 clk wr_en sae spre_b vdd 0 race_bit
xbit5 d5 clk wr_en sae spre_b vdd 0 race_bit
xbit6 d6 clk wr_en sae spre_b vdd 0 race_bit
xbit7 d7 clk wr_en sae spre_b vdd 0 race_bit

* wordline drivers of one block and the gates of its sub-block
* each gate load is one device of the summed width (16 access gates on a wordline, 25 precharge,
* 16 read-mux and 16 write-mux gates). The write mux sees vdd at both channel ends, as on idle
* lines, which is its smallest load and so gives the largest glitch.
.subckt race_block row0 row1 row2 row3 row4 row5 row6 row7 blk dblk pre_b rmux_b wmux vdd vss
xwl0 row0 blk wl0 vdd vss rq_wordline_driver
xwl1 row1 blk wl1 vdd vss rq_wordline_driver
xwl2 row2 blk wl2 vdd vss rq_wordline_driver
xwl3 row3 blk wl3 vdd vss rq_wordline_driver
xwl4 row4 blk wl4 vdd vss rq_wordline_driver
xwl5 row5 blk wl5 vdd vss rq_wordline_driver
xwl6 row6 blk wl6 vdd vss rq_wordline_driver
xwl7 row7 blk wl7 vdd vss rq_wordline_driver
xdwl vdd dblk dwl vdd vss rq_wordline_driver
xdload vss dblk dload vdd vss rq_nand2_x7
xg0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xg7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xgd vss dwl vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1.3 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xpre vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.64 l=0.15 ad=5.1156 as=5.1156 pd=35.86 ps=35.86
xrmux vdd rmux_b vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xwmux vdd wmux vdd vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=54.34 ps=54.34
cwpre pre_b vss 10f
cwrmux rmux_b vss 10f
cwwmux wmux vss 10f
cwblk blk vss 10f
cwdblk dblk vss 10f
.ends race_block
xblk0 row0 row1 row2 row3 row4 row5 row6 row7 blk0 dblk0 pre_b0 rmux_b0 wmux0 vdd 0 race_block
xblk1 row0 row1 row2 row3 row4 row5 row6 row7 blk1 dblk1 pre_b1 rmux_b1 wmux1 vdd 0 race_block
xblk2 row0 row1 row2 row3 row4 row5 row6 row7 blk2 dblk2 pre_b2 rmux_b2 wmux2 vdd 0 race_block
xblk3 row0 row1 row2 row3 row4 row5 row6 row7 blk3 dblk3 pre_b3 rmux_b3 wmux3 vdd 0 race_block

* wire
cwrow0 row0 0 12f
cwrow1 row1 0 12f
cwrow2 row2 0 12f
cwrow3 row3 0 12f
cwrow4 row4 0 12f
cwrow5 row5 0 12f
cwrow6 row6 0 12f
cwrow7 row7 0 12f
cwsae sae 0 20f
cwspre spre_b 0 15f

.options klu
.save v(clk) v(en) v(rd) v(wr) v(ra0) v(ra0b) v(ra1) v(ra1b) v(ra2) v(ra2b) v(ra3) v(ra3b) v(ra4) v(ra4b)
+ v(xclock.clkd) v(xclock.acc) v(wl_en) v(wr_en) v(rd_acc) v(sae)
+ v(wmux0) v(wmux1) v(wmux2) v(wmux3) v(blk0) v(blk1) v(blk2) v(blk3) v(dblk0) v(dblk1) v(dblk2) v(dblk3)
.tran 5p 57n 0 10p

.csparam supply = {vdd}

* a register output is settled at its last crossing of 10 or 90 % of the supply, and the edge
* that consumes it counts at half supply: clkd for en, acc for wen, a3 and a4, and wl_en for
* a0 to a2, whose rows meet the block line only at the wordline drivers
.control
run
let half = supply / 2
let failures = 0
compose kind values 0 2 1 2 0 1 0
compose block values 0 1 2 2 0 1 0
let margin = vector(7) * 0 + 1e6
let glitch = vector(5) * 0
let clkd_delay = 0

let k = 1
while k lt 7
  let t0 = 3e-9 + 8e-9 * k
  let t1 = t0 + 2e-9
  let t2 = t0 + 6e-9

  * consuming edges
  let tclk = -1
  let tclkd = -1
  let tacc = -1
  let twle = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tclkd when v(xclock.clkd)=$&half rise=1 from=$&t0 to=$&t1
  let failures = failures + (tclk lt 0) + (tclkd lt 0)
  if kind[k] gt 0
    meas tran tacc when v(xclock.acc)=$&half rise=1 from=$&t0 to=$&t1
    meas tran twle when v(wl_en)=$&half rise=1 from=$&t0 to=$&t1
    let failures = failures + (tacc lt 0) + (twle lt 0)
  end
  if (tclkd - tclk) * 1e12 gt clkd_delay
    let clkd_delay = (tclkd - tclk) * 1e12
  end

  * register outputs that change at this edge
  let i = 0
  foreach node en rd wr ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b ra4 ra4b
    meas tran before find v($node) at=$&t0
    meas tran after find v($node) at=$&t1
    if (abs(after - before) gt half) & ((i eq 0) | (kind[k] gt 0))
      let level = 0.1 * supply + 0.8 * supply * (after gt half)
      let settle = -1
      meas tran settle when v($node)=$&level cross=last from=$&t0 to=$&t1
      let failures = failures + (settle lt 0)
      let edge = tacc
      if i eq 0
        let edge = tclkd
      end
      if (i gt 2) & (i lt 9)
        let edge = twle
      end
      let m = (edge - settle) * 1e12
      let g = floor((i + 1) / 2)
      if m lt margin[g]
        let margin[g] = m
      end
    end
    let i = i + 1
  end

  * peaks where a line must stay low: wr_en, rd_acc, acc, write mux, block and dummy block lines
  if kind[k] ne 2
    meas tran peak max v(wr_en) from=$&t0 to=$&t2
    let glitch[0] = max(glitch[0], peak * 1000)
  end
  if kind[k] ne 1
    meas tran peak max v(rd_acc) from=$&t0 to=$&t2
    let glitch[1] = max(glitch[1], peak * 1000)
  end
  if kind[k] eq 0
    meas tran peak max v(xclock.acc) from=$&t0 to=$&t2
    let glitch[2] = max(glitch[2], peak * 1000)
  end
  foreach j 0 1 2 3
    let chosen = block[k] eq $j
    if not ((kind[k] eq 2) & chosen)
      meas tran peak max v(wmux$j) from=$&t0 to=$&t2
      let glitch[3] = max(glitch[3], peak * 1000)
    end
    if not ((kind[k] gt 0) & chosen)
      meas tran peak max v(blk$j) from=$&t0 to=$&t2
      let glitch[4] = max(glitch[4], peak * 1000)
    end
    if not ((kind[k] eq 1) & chosen)
      meas tran peak max v(dblk$j) from=$&t0 to=$&t2
      let glitch[4] = max(glitch[4], peak * 1000)
    end
  end
  let k = k + 1
end

* every register must have changed at least once, and a failed measure fails the row
let failures = failures + (vecmax(margin) gt 1e5)
let margin_min = vecmin(margin)
if failures gt 0
  let margin_min = -1e6
end
let glitch_max = vecmax(glitch)
meas tran sae_peak max v(sae) from=3n to=57n
let sae_peak_mv = sae_peak * 1000
let en_margin = margin[0]
let wr_margin = margin[1]
let a0_margin = margin[2]
let a1_margin = margin[3]
let a2_margin = margin[4]
let a3_margin = margin[5]
let a4_margin = margin[6]
let wr_en_glitch = glitch[0]
let rd_acc_glitch = glitch[1]
let acc_glitch = glitch[2]
let wmux_glitch = glitch[3]
let blk_glitch = glitch[4]
echo "race_en_margin_ps = $&en_margin"
echo "race_wr_margin_ps = $&wr_margin"
echo "race_a0_margin_ps = $&a0_margin"
echo "race_a1_margin_ps = $&a1_margin"
echo "race_a2_margin_ps = $&a2_margin"
echo "race_a3_margin_ps = $&a3_margin"
echo "race_a4_margin_ps = $&a4_margin"
echo "race_margin_min_ps = $&margin_min"
echo "race_wr_en_glitch_mv = $&wr_en_glitch"
echo "race_rd_acc_glitch_mv = $&rd_acc_glitch"
echo "race_acc_glitch_mv = $&acc_glitch"
echo "race_wmux_glitch_mv = $&wmux_glitch"
echo "race_blk_glitch_mv = $&blk_glitch"
echo "race_glitch_max_mv = $&glitch_max"
echo "race_sae_peak_mv = $&sae_peak_mv"
echo "race_clkd_delay_ps = $&clkd_delay"
echo "race_failures = $&failures"
.endc
.end
