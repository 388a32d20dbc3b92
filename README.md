# Raven-Quad

Raven-Quad is a synchronous single-port SRAM hard macro of 32 words by 8 bits on SKY130, for handheld processor chips. It is built by array partitioning: the 256 cells form four 8x8 sub-blocks, each row one word and each sub-block with its own local bitlines, precharge and replica column. Two address bits select the sub-block and three its row, so an access moves one wordline of eight cells and the eight bitline pairs of one sub-block. Sense enable is self-timed: a replica column in each sub-block, whose eight replica cells sit on a dummy wordline loaded like a read wordline, trips a detector, and a delay stage whose ramp is discharged by copies of a read cell adds a 3-bit binary-weighted trim set on pins. The macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 under `$PDK_ROOT`; the sub-block, the sense amplifier and the sense-enable timer are drawn (layout/). Every macro bench simulates the sub-block from its extracted netlist and the rest of the periphery as its schematic, the amplifier and the timer included, while the drawn amplifier and timer are signed off extracted in configurations of their own. A production-trim target picks the trim code of each process, a Python model of the read (model/) carries the failure-probability sweeps, a self-test controller (rtl/rq_bist.sv) writes and reads the macro through its pins and goes through the stock OpenROAD flow, and doc/datasheet.rst is the macro's datasheet.

## Block diagram

```
          A[4:3]      A[2:0]        CLK CEN WEN           TRIM[2:0]
            |           |                |                    |
      +-----v----+ +----v------+  +------v-------+    +-------v--------+
      | block    | | row       |  | input regs,  |    | SAE timer:     |
      | select   | | predecoder|  | clock        |    | detector, cell |
      +----+-----+ +----+------+  | generator    |    | ramp, trim,    |
           |            |         +--+--------+--+    | SAE driver     |
           |            |            | PCH    | WL_EN +--^---------+---+
           v            v            |        |          |         |
   +---------------------------------+--------+--+       |         |
   | 32 wordline drivers + 4 dummy wordline drivers|     |         |
   +----+-----------+-----------+-----------+------+     | RBL0..3 | SAE
        | WL, DWL   |           |           |            |         |
   +----v---+  +----v---+  +----v---+  +----v---+        |         |
   | sub 0  |  | sub 1  |  | sub 2  |  | sub 3  |--------+         |
   | 8x8 +  |  | 8x8 +  |  | 8x8 +  |  | 8x8 +  |  replica column,  |
   | replica|  | replica|  | replica|  | replica|  precharge, mux leg
   +----+---+  +----+---+  +----+---+  +----+---+                  |
        |  SBL/SBLB (read) and WD/WDB (write) per bit, shared      |
   +----v----------------------------------------------------+     |
   | 8 x (isolated latch sense amplifier, write driver)      |<----+
   +----+----------------------------------------------------+
        | SR output latch and driver
        v
      Q[7:0], 20 fF each                  D[7:0] -> input regs -> write drivers
```

## Results

Every figure below names the run that made it. "Extracted" means that the sub-block is simulated from the netlist extracted from its drawn layout, with the periphery on its schematic. The limits are the specification's.

The table comes from `signoff run signoff/raven_quad.toml` and `signoff run signoff/rq_subblock.toml` inside `.ci/run` on a clean clone of commit 4145f82, at the five corners of the locked limits (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.98 V -40 C, fs 1.62 V 125 C), with the extracted sub-block, the periphery on its schematic and the production codes of trim/codes.spice (code 3 at tt, ss, ff and sf, code 4 at fs). "Worst" is the worst corner. Both configurations end SIGNOFF PASS: every row of the specification is met at every corner, the faults fail their rows, and the drawn sub-block is clean in DRC and matches in LVS. The clean-clone CI run of 9b3b874, which adds the configurations of the drawn sense amplifier and timer below, gave the macro's and the sub-block's rows the same figures, and all four configurations ended SIGNOFF PASS. Only a last line of SIGNOFF PASS from `signoff run` is signed off; signoff/pending still lists the project's own design aims that are not met, which are not rows of the specification.

| row | limit | tt | ss | ff | sf | fs | worst | status |
|---|---|---|---|---|---|---|---|---|
| errors, all 256 bits, three patterns (pattern) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access time, CLK to Q, 20 fF (pattern) | at most 6 ns | 2.66 | 4.07 | 2.08 | 2.18 | 3.52 | 4.07 ns | met |
| split at sense enable, smallest (pattern) | at least 80 mV | 131.8 | 149.3 | 118.7 | 166.5 | 112.8 | 112.8 mV | met |
| split at sense enable, largest (pattern) | at most 300 mV | 152.6 | 179.0 | 146.5 | 192.7 | 136.2 | 192.7 mV | met |
| read SNM at 1.62 V, worse of -40 and 125 C, bitcell schematic (snm) | at least 130 mV | 467.5 | 480.8 | 451.7 | 419.4 | 505.3 | 419.4 mV | met |
| sense-amplifier offset sigma, 30 seeds, amplifier schematic (offset) | at most 12 mV | 6.67 | | | | | 6.67 mV | met |
| power, 50 MHz, alternating write and read (power) | at most 200 uW | 198.9 | | | | | 198.9 uW | met |
| standby leakage, 1.98 V, 125 C (leakage) | at most 25 uA | | | 1.48 | | | 1.48 uA | met |
| read energy against all sub-blocks enabled, stretch (energy) | at most 65 % | 58.5 | | | | | 58.5 % | met |
| retention at 1.2 V, 125 C, stretch (retention) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| drawn sub-block alone, extracted, three patterns (subblock) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model split against the transistors (model) | at most 15 % | 0.28 | 7.93 | 10.63 | 9.75 | 2.41 | 10.63 % | met |
| self-test bench failures, no corner (logic) | 0 | 0 | | | | | 0 | met |
| outputs unknown after reset, no corner (reset) | 0 | 0 | | | | | 0 | met |
| route and antenna violations, rq_bist (flow) | 0 | 0 | | | | | 0 | met |
| setup slack, slow and fast corners (flow) | at least 0 | 1.40 | | | | | 1.40 ns | met |
| hold slack, slow and fast corners (flow) | at least 0 | 0.115 | | | | | 0.115 ns | met |
| derate in the flow's timing (flow) | at least 5 % | 5 | | | | | 5 % | met |

The project's own rows, from the same run:

| row | limit | figure | where |
|---|---|---|---|
| clock_high_errors: read, write and read back with 1 us of CLK high (clkhigh) | 0 | 0 at every corner | one extracted sub-block with the real control path |
| clock_high_sae_pulses: sense-enable pulses in the two held reads (clkhigh) | exactly 2 | 2 at every corner | same |
| precharge_after_wordline: the selected precharge gate below vdd - 0.4 V after the wordline is below 0.4 V, the smaller of a write's and a read's end (overlap) | at least 0 ps | 319.7 (tt), 543.7 (ss), 211.7 (ff), 247.4 (sf), 463.5 ps (fs) | the real registers, clock generator, block select and wordline drivers on the extracted sub-block, a read after 3.0 ns of CLK low |
| write_mux_after_wordline: the write mux gate the same way at the end of a write (overlap) | at least 0 ps | 409.5 (tt), 688.6 (ss), 276.7 (ff), 336.5 (sf), 551.0 ps (fs) | same |
| split_low_slow_hot (pattern) | at least 80 mV | 102.6 mV | ss, 1.62 V, 125 C |
| errors_slow_hot (pattern) | 0 | 0 | ss, 1.62 V, 125 C |
| cen_hold_sae_shift (holdwake) | at most 0.25 trim step | 0.028 step | ss, 1.62 V, 125 C |
| wake_sae_shift (holdwake) | at most 0.25 trim step | 0.036 step | ss, 1.62 V, 125 C |
| holdwake_errors (holdwake) | 0 | 0 | ss, 1.62 V, 125 C |
| race_margin: register settling against the edge that takes it (race) | at least 60 ps | 101.8 (tt), 129.7 (ss), 91.9 (ff), 96.7 (sf), 110.8 ps (fs) | the real registers, clock generator, block select and drivers |
| race_margin_fast_cold (race) | at least 60 ps | 75.7 ps | ff, 1.98 V, -40 C |

The drawn sense amplifier and timer are judged alone, extracted, in signoff/rq_sense_amp.toml and signoff/rq_sae_timer.toml (clean-clone CI run of 9b3b874):

| row | limit | tt | ss | ff | sf | fs | status |
|---|---|---|---|---|---|---|---|
| sa_offset_drawn: offset of the extracted amplifier with its read mux and load, 30 fixed seeds, mean minus and plus three sigma (offset) | within -36 and 36 mV | -21.9 / +21.9 | | | | | met |
| trim_dnl: largest distance of a step between adjacent codes 0 to 7 from the mean step, extracted timer alone (timerrun) | at most 0.5 mean step | 0.057 | 0.035 | 0.049 | 0.049 | 0.047 | met |

The amplifier's offset has a mean of +0.02 mV and a sigma of 7.30 mV extracted, against -1.0 and 6.67 mV on its schematic (make mismatch table below and the sa_offset row), and 1.1 mV extracted without mismatch (build/runs/sa_offset_nominal). A planted layout fault, la's met2 track drawn 10.95 um on past its inverter (tests/faults/sense_amp_long_latch_track.patch, still clean in DRC and LVS), fails sa_offset_drawn. The macro's configuration does not yet simulate these two blocks extracted: with both given their layout keys in a working copy the power bench reads 218.6 uW at tt against the 200 uW limit (build/runs/drawn_power_both, 216.04 uW with the present layouts in make powerblocks, build/runs/drawn_pb_final), and the extracted timer adds 70 ps from the wordline to SAE at code 0 (readrun, build/runs/drawn_readrun_timer; design notes). signoff/pending lists the drawn blocks in the macro as not built.

The pattern bench writes and reads the checkerboard (even words 0x55, odd words 0xAA), its inverse, and a pass with a different value in every word, and it checks a read of opposite data right after a write in each sub-block. The smallest split of the five corners is 112.8 mV at fs and of the run 102.6 mV at ss, 1.62 V, 125 C, both above the project's 90 mV aim. The power, 198.9 uW, meets the 200 uW limit by 1.1 uW (Power below). The three planted faults of this configuration each fail their row in the same run: the bitcell with its pull-down and access sizes swapped (read_snm), the precharge released late, overlapping the wordline (model_split), and the self-test comparing the inverse pass against the true pattern (logic_bench); the drawn sub-block with a missing contact fails lvs in signoff/rq_subblock.toml. Open items are listed in signoff/pending with their reasons and figures. The clean clone has no ../shared/lock beside it, so its lock check had nothing to compare (N/A).

## Interface timing

The pattern bench runs every access at the least times below, with inputs driven through 50 ohm with 50 ps edges and 20 fF on each output. They hold at the five corners of the results table and at the four crossings below.

| parameter | value | reason |
|---|---|---|
| CLK high, least | 5.0 ns | slowest read, CLK rise to Q (4.07 ns at ss, 1.62 V, -40 C, CI run), with margin |
| CLK high, most | none | Q keeps the read data. Sense enable fires once an access for up to the 1 us of CLK high that clkhigh runs, and fires again when CLK is held high longer (seen failing at ff, 1.98 V, 125 C). |
| CLK low, least | 3.0 ns | bitline and sense-line precharge after a write, ahead of an opposite read |
| input setup to CLK rise | 3.0 ns | inputs change at the falling edge in the bench |
| input hold after CLK rise | 0.3 ns | CEN rises at this time after a read (holdwake, pattern) |
| t_wake, CEN fall to CLK rise after a deselected cycle or standby | 3.0 ns | the input setup time: nothing is biased between accesses, so nothing has to settle |

The holdwake bench (one sub-block with the real registers, clock generator, block select and drivers, 10 ps largest step) compares the sense-enable delay of two reads with an ordinary read of the same word. In the CI run at ss, 1.62 V, 125 C (extracted sub-block) the read with CEN rising at its 0.3 ns hold fires 0.028 trim step later, and the first read after 20 ns of standby with CEN falling 3.0 ns ahead 0.036 step later, both under a tenth of a trim step. The pattern bench prints the same two shifts, but its saved points lie 100 to 150 ps apart across the sense-enable edge, so its figures (up to 44.5 ps in the CI run) show the bench's resolution, not the circuit.

## Stability and start-up

The macro holds no feedback amplifier and no self-biased block. The sense amplifier is a latch that regenerates only while SAE is high, and the timer's ramp is discharged by read-cell copies that the access window and the replica detector switch, with no bias or reference between accesses. There is therefore no loop whose stability, and no bias point whose start-up, has to be shown.

## Trim codes

The sense-enable timer is a replica detector, a current-starved stage and a NAND into the SAE driver. Each of the four replica lines, one a sub-block, has its own detector inverter. The ramp is discharged by eight copies of a read cell (access 0.42/1.3 over pull-down 0.84/0.15 um) through four cascode switches, one a replica line, whose common node is held at the supply by a series PMOS stack until a detector fires. Each switch therefore starts as a cascode, and the ramp first swings by about a threshold at the copies' current before it follows the copies, so the delay lengthens with the cell current when hot and does not shrink at low supply. The copies' pull-downs let go once SAE is up. The trim units are seven identical PMOS capacitors (2.1/0.72 um) in accumulation, switched onto the ramp by 1.0 um transmission gates, one for TRIM[0], two for TRIM[1] and four for TRIM[2]. The ramp ends at an inverter skewed high (4.2/0.84 um), and fire_b, the NAND of that inverter and the access window, drives SAE through one inverter, so SAE falls with the window. Nothing is biased between accesses.

Each process takes its trim code by the production rule at 1.8 V and 27 C: the smallest code at which the whole macro reads every bit with zero errors and at least 100 mV of split, plus one step. `make trim` runs the trim bench (`python3 -m rqmeasure.trim bench`) at each process: one ngspice process in pipe mode holds the whole macro with the pattern stimulus and the extracted sub-block, and the code is stepped from 0 with alterparam and reset until a code passes, so the netlist is read once. The selection adds the step and writes trim/codes.spice and trim/record.csv, both generated; it writes nothing when a process has no passing code, when a pick would exceed 7, or when a run failed or its record is garbled (tests/test_trim.py). The run that chose the committed codes is build/trim (extracted sub-block, timer and periphery schematic):

| process | code | errors | split, smallest (mV) | split, largest (mV) | access (ns) | production code |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 81.9 | 100.1 | 2.46 | 3 |
| tt | 1 | 0 | 95.7 | 115.7 | 2.52 | 3 |
| tt | 2 | 0 | 105.7 | 135.7 | 2.59 | 3 |
| ss | 0 | 0 | 80.4 | 99.6 | 2.94 | 3 |
| ss | 1 | 0 | 92.8 | 117.5 | 3.02 | 3 |
| ss | 2 | 0 | 107.2 | 135.3 | 3.10 | 3 |
| ff | 0 | 0 | 79.3 | 97.6 | 2.08 | 3 |
| ff | 1 | 0 | 95.4 | 111.4 | 2.12 | 3 |
| ff | 2 | 0 | 106.4 | 132.9 | 2.19 | 3 |
| sf | 0 | 0 | 84.9 | 105.6 | 2.53 | 3 |
| sf | 1 | 0 | 99.3 | 121.9 | 2.59 | 3 |
| sf | 2 | 0 | 120.2 | 144.6 | 2.65 | 3 |
| fs | 0 | 0 | 77.3 | 95.3 | 2.45 | 4 |
| fs | 1 | 0 | 89.5 | 111.9 | 2.52 | 4 |
| fs | 2 | 0 | 99.0 | 128.9 | 2.59 | 4 |
| fs | 3 | 0 | 119.1 | 141.8 | 2.63 | 4 |

Code 0 reads 77.4 (fs) to 84.9 mV (sf) at 1.8 V, 27 C on the whole macro, below the 100 mV point at every process, so the rule finds the point from below: tt, ss, ff and sf pass at code 2 and take code 3, and fs passes at code 3 and takes code 4. In readrun at 1.8 V, 27 C, whose 10 ps largest step resolves the sense-enable edge, code 0 reads 87.3 (ff) to 97.3 mV (ss), below the point at every process, and code 6 reads 189.5 (fs) to 221.4 mV (sf), above it; the step, the mean over codes 0 to 7, is 16.6 (fs) to 20.7 mV (sf), and every step lies within 0.09 of a mean step of the mean (build/tracking). The whole macro's split rises by 9 to 21 mV a code between codes 0 and 3, less evenly than in readrun, because the pattern bench takes the smallest of 256 bits at a sense-enable time interpolated over its coarser steps.

The untrimmed figures use code 4, the middle of the range. They come from the pattern bench at code 4 at each corner (`signoff sim signoff/raven_quad.toml pattern_code --corner P --at code=4`, build/untrimmed_a for tt, ss and ff, build/untrimmed_b for sf and fs, extracted sub-block, the CI deck's settings). Code 4 is fs's production code, so its row equals the CI run's:

| corner | errors | access (ns) | split, smallest (mV) | split, largest (mV) |
|---|---|---|---|---|
| tt | 0 | 2.74 | 143.1 | 170.6 |
| ss | 0 | 4.16 | 164.0 | 194.7 |
| ff | 0 | 2.13 | 133.5 | 161.4 |
| sf | 0 | 2.23 | 178.8 | 211.6 |
| fs | 0 | 3.52 | 112.8 | 136.2 |

## Tracking over supply and temperature

`make tracking` runs readrun (one extracted sub-block through real wordline drivers, the timer and two sense amplifiers, codes 0 to 7) at every process over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C (build/tracking). The table gives the split at code 0 in mV and, in brackets, its ratio to the 1.8 V, 27 C value of the same process.

| process | 1.62 V -40 C | 1.62 V 27 C | 1.62 V 125 C | 1.8 V -40 C | 1.8 V 27 C | 1.8 V 125 C | 1.98 V -40 C | 1.98 V 27 C | 1.98 V 125 C | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 108.2 (1.13) | 93.7 (0.98) | 78.1 (0.82) | 109.3 (1.15) | 95.3 | 80.2 (0.84) | 103.3 (1.08) | 94.6 (0.99) | 86.7 (0.91) | 18.1 % |
| ss | 112.2 (1.15) | 93.6 (0.96) | 80.2 (0.82) | 111.8 (1.15) | 97.3 | 81.4 (0.84) | 112.0 (1.15) | 94.4 (0.97) | 84.9 (0.87) | 17.6 % |
| ff | 101.7 (1.16) | 89.2 (1.02) | 72.4 (0.83) | 102.6 (1.17) | 87.3 | 79.5 (0.91) | 97.8 (1.12) | 91.6 (1.05) | 84.0 (0.96) | 17.5 % |
| sf | 113.7 (1.18) | 98.3 (1.02) | 80.3 (0.83) | 113.6 (1.18) | 96.6 | 84.1 (0.87) | 107.4 (1.11) | 97.1 (1.00) | 88.1 (0.91) | 17.7 % |
| fs | 102.4 (1.14) | 89.8 (1.00) | 75.5 (0.84) | 104.7 (1.16) | 89.9 | 79.9 (0.89) | 100.1 (1.11) | 92.5 (1.03) | 87.2 (0.97) | 16.5 % |

At the production codes (3 at tt, ss, ff and sf, 4 at fs), from the same runs:

| process, code | 1.62 V -40 C | 1.62 V 27 C | 1.62 V 125 C | 1.8 V -40 C | 1.8 V 27 C | 1.8 V 125 C | 1.98 V -40 C | 1.98 V 27 C | 1.98 V 125 C | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, code 3 | 172.7 (1.15) | 147.4 (0.98) | 122.1 (0.81) | 174.5 (1.17) | 149.8 | 130.7 (0.87) | 168.1 (1.12) | 153.5 (1.03) | 140.3 (0.94) | 18.5 % |
| ss, code 3 | 178.0 (1.17) | 146.8 (0.96) | 123.1 (0.81) | 177.5 (1.17) | 152.2 | 128.5 (0.84) | 177.2 (1.16) | 151.4 (0.99) | 136.9 (0.90) | 19.1 % |
| ff, code 3 | 163.5 (1.16) | 141.1 (1.00) | 116.7 (0.82) | 165.1 (1.17) | 141.6 | 128.2 (0.91) | 161.8 (1.14) | 151.0 (1.07) | 138.3 (0.98) | 17.5 % |
| sf, code 3 | 180.1 (1.13) | 160.6 (1.01) | 130.1 (0.82) | 184.4 (1.16) | 159.5 | 138.6 (0.87) | 179.3 (1.12) | 162.8 (1.02) | 147.1 (0.92) | 18.4 % |
| fs, code 4 | 172.7 (1.11) | 151.4 (0.97) | 130.3 (0.83) | 179.4 (1.15) | 156.2 | 139.7 (0.89) | 177.5 (1.14) | 164.1 (1.05) | 153.1 (0.98) | 16.6 % |

The split at a fixed code stays within 20 % of its 1.8 V, 27 C value at every process, at code 0 and at the production code. It is lowest at 1.62 V, 125 C and highest at -40 C. Over the supply at a fixed temperature it moves by at most 7 % of the 1.8 V, 27 C value at -40 and 27 C and by up to 13 % at 125 C (ff and fs), because the cascode switches of the ramp swing it by about a threshold before it follows the cell copies, and that part does not shrink at low supply. Over temperature the ramp and its start lengthen with the cell current, but the replica line, the detector, the threshold stage and the SAE driver do not (make stages, table in the design notes), which leaves 16 to 19 % from -40 to 125 C.

## Crossings

`make -j 3 crossings` runs cellrun, timerrun, readpath, clkhigh, the overlap bench and the pattern bench in the macro's configuration, and the subblock bench in the drawn sub-block's, at the crossings of the specification's ranges that the corners leave out, with each process's production code (build/crossings/P_V_T, extracted sub-block). Every row that these benches carry is met at every crossing.

| crossing | code | pattern errors | access (ns) | split, smallest / largest (mV) | subblock errors, split smallest (mV) | precharge after wordline (ps) | readpath step (mV) |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 125 C | 3 | 0 | 4.03 | 102.6 / 128.2 | 0, 117.6 | 573.8 | 14.7 |
| ff 1.62 V 125 C | 3 | 0 | 2.81 | 102.0 / 124.6 | 0, 119.1 | 309.3 | 14.8 |
| fs 1.62 V -40 C | 4 | 0 | 3.29 | 143.9 / 170.1 | 0, 158.2 | 448.3 | 16.8 |
| sf 1.62 V 125 C | 3 | 0 | 3.41 | 113.7 / 137.2 | 0, 124.4 | 382.7 | 16.4 |

clkhigh reads 0 errors with exactly two SAE pulses at every crossing. The smallest pattern split of the crossings, 102.0 mV at ff, 1.62 V, 125 C, stays above the project's 90 mV aim.

## Accuracy of the pattern bench

The pattern bench keeps ngspice's default charge tolerance and a 1 ns largest step, so its split carries an error of its own (design notes). `make agreement` runs the same deck with a 1e-15 C charge tolerance (bench pattern_fine) at tt and at fs, the corner with the smallest split of the five, and `python3 -m rqmeasure.pattern compare` sets it read by read beside the CI run of the same commit (102 reads, differences of the CI run against the finer run; both whole-macro transistor runs with the extracted sub-block and the periphery's schematic):

| corner | code | smallest split, CI / fine (mV) | access, CI / fine (ns) | split difference, lowest / median / highest (mV) | SAE time difference, lowest / median / highest (ps) | runs |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 3 | 131.8 / 129.3 (+2.5) | 2.66 / 2.57 | -7.4 / +1.7 / +8.6 | +46 / +99 / +114 | CI run, build/agreement |
| fs 1.62 V 125 C | 4 | 112.8 / 113.6 (-0.8) | 3.52 / 3.40 | -9.7 / -1.8 / +4.3 | +79 / +133 / +195 | CI run, build/agreement_fs |

The CI run fires SAE 46 to 195 ps later than the finer run, so its access figures are pessimistic by about 0.1 ns. Its smallest split lies within 2.5 mV of the finer run's at both corners, but a single read's split can be up to 9.7 mV off either way, more than the 5 mV that signoff/pending holds as split_agreement. The same comparison at ss, 1.62 V, 125 C, where the run's smallest split lies (row split_low_slow_hot, 102.6 mV), was started after the CI run and stopped before it finished, to leave the machine to a second clean-clone run.

## Mismatch

`make mismatch` runs readspread (one extracted sub-block with the whole periphery, a read at the production code through the real control path), cellrun and the offset bench, each with 30 fixed-seed mismatch samples at every corner (build/mismatch, table in doc/mismatch.csv, written by the target). The model bench takes its mismatch sigmas from that table. Figures of the present timer and codes:

| corner | cell current, mean / sigma (uA) | WL to SAE, mean / sigma (ps) | split, mean / sigma (mV) | smallest sampled split (mV) | errors | offset, mean / sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 39.9 / 0.87 | 783.1 / 11.2 | 144.0 / 2.2 | 140.0 | 0 | -1.0 / 6.67 |
| ss | 33.3 / 0.54 | 1127.0 / 22.9 | 163.0 / 4.1 | 156.4 | 0 | -0.7 / 6.33 |
| ff | 43.4 / 0.92 | 674.4 / 10.8 | 138.7 / 2.3 | 133.8 | 0 | -1.3 / 6.78 |
| sf | 71.1 / 1.43 | 589.6 / 15.5 | 173.1 / 6.1 | 162.5 | 0 | -1.1 / 6.53 |
| fs | 21.0 / 0.48 | 1228.0 / 16.4 | 132.1 / 2.2 | 128.2 | 0 | -0.9 / 6.61 |

The split is the smaller of the eight bits of a read. The smallest sampled split is at least 90 mV at every corner (128.2 mV at fs). The offset's mean plus and minus three sigma lies within -21.6 and 19.1 mV at every corner. cellrun gives the cell current alone (tt 40.2 / 0.51 uA, fs 21.6 / 0.30 uA) and the replica trip (tt 79.1 / 0.33 ps). Each run is a transistor simulation with the extracted sub-block and the periphery's schematic. The CI run of this commit's design took the model's sigmas from the table of the timer before it, which its model_split row does not use.

## Read model

model/ is a Python model of the read (model/split.py). The selected cell discharges its side of the sense line with its read current from the time the wordline turns it on until SAE, so the split is I_cell t_dev / C_sense. The development time t_dev runs from the point where the cell current reaches half its value to SAE, at the applied code, less the lag of the shared sense line behind the local bitline through the read mux. A bit is read wrong when its split falls short of the sense amplifier's offset. Split and offset are taken as normal: the split's sigma comes from the cell-current sigma and the wordline-to-SAE sigma, and the offset sigma from the offset bench, each over 30 fixed-seed mismatch samples at the corner in make mismatch (doc/mismatch.csv). The sweeps run the offset deck under the same 30 seeds at each of their points. A read fails when any of its 8 bits does, the macro when any of its 256 cells does.

The model bench (`python3 -m model.bench`, bench model) takes the model's inputs at each corner from block runs with ideal control edges (benches/model_blocks.spice: one extracted sub-block with real wordline drivers, timer and sense amplifier), and compares the model's split with the smallest of 16 bits of a short transistor read of one sub-block through the real registers, clock generator, block select and precharge (benches/model_read.spice, two reads at the production code). A fault in the control path therefore moves the transistors and leaves the model where it was. Figures of the CI run (4145f82, extracted sub-block, production codes):

| corner | code | I_cell (uA) | C_sense (fF) | replica trip (ps) | WL to SAE (ps) | t_dev (ps) | block runs' split (mV) | model split (mV) | transistor split (mV) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 38.2 | 157.1 | 166.5 | 804.6 | 599.0 | 153.1 | 145.8 | 146.2 | 0.28 % |
| ss | 3 | 31.8 | 159.3 | 227.6 | 1149.0 | 895.5 | 179.5 | 179.0 | 165.8 | 7.93 % |
| ff | 3 | 42.2 | 157.7 | 142.7 | 665.7 | 467.5 | 139.6 | 125.0 | 139.9 | 10.63 % |
| sf | 3 | 65.0 | 159.2 | 113.4 | 612.0 | 398.5 | 180.7 | 162.8 | 180.4 | 9.75 % |
| fs | 4 | 21.0 | 156.7 | 235.7 | 1211.4 | 965.0 | 130.1 | 129.6 | 132.8 | 2.41 % |

The model's worst error, 10.63 % at ff, 1.98 V, 125 C, is within the specification's 15 %. At ff and sf the block runs with ideal edges agree with the transistor read within 0.3 %, so the error there is the equation's: the model takes the sense line's lag behind the bitline off the development time, while the sense line does develop during part of that lag, and with 400 to 470 ps of development the lag is a large part of it. At ss the control path's shorter wordline-to-SAE time gives most of the 7.9 %. The planted fault (tests/faults/precharge_late.patch: the block select's precharge-release drivers at minimum width with a 1 um channel, so the precharge overlaps the wordline) leaves the model's inputs where they were and drops the transistor read far below it, so model_split fails.

`make sweeps` runs the block runs and the offset deck at codes 0 and 7 over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C at every process (build/sweeps, 45 points, extracted sub-block with the periphery's schematic, the present timer) and writes the model's failure probability against code, supply and temperature into doc/model_sweeps.csv and doc/model_failure.png. These figures come from the model, not from transistor runs of each point. At the production codes the model's smallest split over the sweep is 109.2 mV (ff, 1.62 V, 125 C) and its largest failure probability of a macro read (any of the 256 cells) 10^-31.1 (sf, 1.62 V, 125 C, split 125.2 mV with the widest spread); at code 0 the split falls to 66.7 mV (ff, 1.8 V, 125 C) and the probability rises to 10^-15.2 (ff, 1.98 V, 27 C).

![failure probability](doc/model_failure.png)

## Self-test controller

rtl/rq_bist.sv is a synthesisable self-test controller that drives the macro's pins. After reset and a start request it runs 216 commands at the applied trim code and reports done, pass, the first failing address and that word's failing bits (read xor expected). It does not search the trim, because it cannot see the split that the trim rule needs.

| phase | commands |
|---|---|
| checkerboard | write words 0 to 31 (even 0x55, odd 0xAA), read 0 to 31 |
| inverse | the same with 0xAA and 0x55 |
| a different value in every word | word w holds {~w[2:0], w[4:0]}, write all, read all; an ignored address bit aliases two rows and fails |
| write then opposite read, each sub-block | write word 8b with 0xFF, word 8b+1 with 0x00, read word 8b at once; then the same with the data inverted |

rq_bist launches CEN, WEN, A and D on one rising edge, the macro samples them on the next, and the read data is compared on the edge after, while the macro holds Q. From start to done takes 219 cycles, 1.752 us at the least cycle of 8 ns.

The logic bench (benches/logic/rq_bist_tb.sv, Icarus, against the behavioural macro rtl/raven_quad_model.sv, whose words and Q are unknown until written and read) runs rq_bist against a good macro and eight defective ones: a stuck bit caught in the checkerboard pass and one caught only in the inverse, address bit 1 or 4 ignored, a dead word, a wrong read after a write in sub-block 0 or 2, and written data leaking into the next read in sub-block 3. It checks pass, the reported address and bits, and every command the good macro sees, and prints logic.failures (0). The reset test (rq_bist_reset_tb.sv) checks every output for an unknown or floating bit while reset is applied with the clock stopped, for three clocked cycles in reset and eight after it, and prints reset.unknown_outputs (0).

flow/run.sh takes rq_bist through the stock OpenROAD flow scripts on sky130hd with CORNERS slow fast (ss 100 C 1.60 V and ff -40 C 1.95 V Liberty), a 5 % derate (set_timing_derate -early 0.95 -late 1.05) and the macro's least cycle, 8.0 ns with 5.0 ns high. The SDC gives the macro's pins their setup (3.0 ns) and hold (0.3 ns) and the read data its worst access (4.0 ns). The figures are read from the flow's own reports (rqmeasure/flow.py): the detailed route's DRC report and metrics, a per-corner slack report written inside the flow's final step and checked against the flow's own worst slacks, and the derate of the final SDC.

| figure | slow (ss, 100 C, 1.60 V) | fast (ff, -40 C, 1.95 V) | worst | limit |
|---|---|---|---|---|
| route and antenna violations | | | 0 | 0 |
| setup slack (ns) | 1.40 | 3.15 | 1.40 | at least 0 |
| hold slack (ns) | 0.219 | 0.115 | 0.115 | at least 0 |
| derate | 5 % | 5 % | 5 % | at least 5 % |

rq_bist takes 383 cells (3224 um2, 96 of them taps) on an 88 x 88 um die; the flow takes about 2 minutes on two cores. Hold sits just above the flow's hold margin of 0.1 ns, which sets it; the reset's removal check gives the slow corner's hold.

The flow's step that redefines the clock after global routing drops the clock's waveform, so flow/config.mk sources the SDC again after global routing; the final SDC keeps the 5 ns high phase.

## Power

The power bench (50 MHz, alternating write and read, every bit changing) reads 198.9 uW at tt with the extracted sub-block (results table). `make powerblocks` repeats it with each block class on its own supply (build/powerblocks/blocks, extracted sub-block, production code 3), against the architecture's per-block budget:

| block | current (uA) | budget (uA) |
|---|---|---|
| input registers, fifteen | 9.64 | 10 |
| clock generator | 20.14 | 14 |
| block select | 13.98 | 9 |
| SAE timer | 13.27 | 11 |
| sense amplifiers, eight | 15.07 | 16 |
| write drivers, eight | 13.00 | 17 |
| output latches with the 20 fF loads | 7.50 | 8.5 |
| sub-blocks, wordline drivers, predecoder | 8.95 + 8.60 + 0.37 = 17.92 | 14 |
| total | 110.51 uA, 198.92 uW | about 100 uA, 180 uW |

Against the design before the precharge was timed from the wordline and the timer was redesigned (108.87 uA, 195.97 uW, build/runs/pb7), the sub-blocks draw 2.5 uA less, because the selected row no longer fights the returning precharge, and the clock generator 3.5 uA more, of which the wordline copy that times the precharge and the write mux takes about 3 uA (copy_wl, copy_blk, copy_wlb, copy_bn, ready and the held write window below). The timer draws 0.3 uA more: its output stage is now one inverter after a NAND, but its hold stack carries a crowbar current through the cell copies from the opening of the window until a detector fires (about 100 fC a read, design notes). The total meets the 200 uW limit by 1.1 uW. The clock generator, the block select, the timer and the array stay above their budgets, and the 180 uW target is listed in signoff/pending with the attempts in the design notes.

After the class totals, `make powerblocks` runs the same stimulus on benches/power_nodes.sp (bench powernodes), in which the clock generator and the block select are replaced by generated copies (benches/gen_power_nodes.py) that feed every gate and every transistor sourced from vdd through a 0 V source of its own. Each source's average current is the charge switched on that gate's output node, its short-circuit current and its internal nodes, so the table lists the current and the charge per 20 ns cycle for every output node, and the rest of the block's supply (current drawn past these sources) must stay near zero. The target then sets the two runs' block totals side by side. At tt (build/powerblocks/nodes) the nodes account for the whole supply of both blocks (the rest is 0.0002 uA for the clock generator and 0.0000 uA for the block select). The largest nodes are:

| block | node | current (uA) | charge per cycle (fC) |
|---|---|---|---|
| clock generator | spre_b, to the eight amplifiers | 2.11 | 42.3 |
| clock generator | wl_en | 1.79 | 35.8 |
| clock generator | wr_en, to the eight write drivers | 1.43 | 28.6 |
| clock generator | copy_wl, the wordline copy | 1.39 | 27.8 |
| clock generator | acc | 1.22 | 24.4 |
| clock generator | pre_off | 1.01 | 20.3 |
| clock generator | rd_acc | 0.92 | 18.4 |
| clock generator | rmux_en | 0.82 | 16.4 |
| clock generator | wr_hold_p, inside the held write window | 0.74 | 14.8 |
| clock generator | copy_blk, copy_wlb and copy_bn | 1.21 | 24.2 |
| clock generator | c0 to c4 and clkd, the clock delay | 1.94 | 38.7 |
| block select | pre_b0 to pre_b3 | 3.52 | 70.5 |
| block select | blk0 to blk3 | 2.64 | 52.9 |
| block select | wmux0 to wmux3 | 2.26 | 45.3 |
| block select | rmux_b0 to rmux_b3 | 1.70 | 33.9 |
| block select | dblk0 to dblk3 | 1.32 | 26.4 |
| block select | internal nodes (sel, pn, bn, wn, dn) | 2.54 | 50.7 |

The stimulus visits the four blocks in turn, so the four lines of each kind draw the same current to within 2 %.

## Area

Three blocks are drawn under the kit's logic rules with klayout.db scripts in layout/, which share the layer and rule constants of layout/rules.py; `make layout` writes build/gds/CELL.gds for each and the pictures in doc/. Each block has its own configuration of kind analog, and `signoff run` on it gives 0 DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match: rq_subblock (489 devices, signoff/rq_subblock.toml), rq_sense_amp (16 devices, signoff/rq_sense_amp.toml) and rq_sae_timer (70 devices, signoff/rq_sae_timer.toml).

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| rq_bitcell, and rq_replica_cell from the same drawing | 5.42 | 2.58 | 13.98 |
| precharge, equaliser and read and write mux leg, per column | 5.42 | 5.00 | 27.10 |
| rq_subblock: 8x8 cells, replica column, mux row, taps | 52.61 | 23.26 | 1223.7 |
| rq_sense_amp, on the column pitch | 5.42 | 22.24 | 120.5 |
| rq_sae_timer | 22.325 | 14.825 | 331.0 |

The 64 data cells fill 73 % of the sub-block. The long access (0.42/1.3) and pull-up (0.42/1.0) devices that set the read current make the cell large. Wiring capacitance per line in the extracted netlist (`signoff extract signoff/rq_subblock.toml`): bitline 5.1 fF, complement 4.85 fF, replica bitline 4.4 fF, wordline 13.0 fF, dummy wordline 14.5 fF.

The sense amplifier is as wide as a column, so the eight tile in a row under the array with their sense lines on the sub-block's sense tracks. Its latch NMOS, latch PMOS and isolation pairs are each drawn in two rows as a common centroid with a dummy finger at each row end, its two sense-line loads are mirror images, and la and lb cross over on two met1 lines of equal length. Each output inverter sits beside the latch node it reads (set leaves at the left edge, rst at the right). The latch NMOS dummies carry their gates on the tail and are drawn at 0.15 um rather than the pair's 0.6 um, at the pair's own spacing, so that their gates add little to the tail's swing. The extracted la and lb carry 6.00 and 6.01 fF of wire (`signoff extract signoff/rq_sense_amp.toml`). The timer's seven trim units sit in one row of nine slots in the order dummy, 2, 1, 2, 0, 2, 1, 2, dummy (the TRIM bit of each unit), so the units of each bit share one centre, and each slot is the same drawing of a 2.1/0.72 um capacitor with its transmission gate. Its eight cell copies use the bitcell's access and pull-down geometry. Each replica input has one of four identical slices at 1.05 um pitch, a column of the cascode switch, the detector inverter and the hold device that its detector drives, with rbl0 to rbl3 entering on equal met2 stubs and each hit line one straight li column. The extracted hit lines carry about 1.01 fF of wire each, the ramp 4.86 fF and each unit node 0.95 to 0.98 fF (`signoff extract signoff/rq_sae_timer.toml`).

The macro's area below is an estimate: `make area` (rqmeasure.area) adds the drawn blocks' bounding boxes to the periphery not yet drawn, which it gives the transistor count of its schematic times the area per transistor of the drawn amplifier and timer (5.25 um2). It allows nothing for the wiring between blocks.

| block | instances | transistors each | area each (um2) | area (um2) | from |
|---|---|---|---|---|---|
| rq_subblock | 4 | 489 | 1223.7 | 4895 | layout |
| rq_dff | 15 | 20 | 105.0 | 1575 | estimate |
| rq_wordline_driver | 36 | 6 | 31.5 | 1134 | estimate |
| rq_sense_amp | 8 | 16 | 120.5 | 964 | layout |
| rq_write_driver | 8 | 18 | 94.5 | 756 | estimate |
| rq_block_select | 1 | 136 | 714.0 | 714 | estimate |
| rq_clock_generator | 1 | 98 | 514.5 | 515 | estimate |
| rq_output_latch | 8 | 12 | 63.0 | 504 | estimate |
| rq_predecoder | 1 | 64 | 336.0 | 336 | estimate |
| rq_sae_timer | 1 | 70 | 331.0 | 331 | layout |
| rq_nand2_x7 | 4 | 4 | 21.0 | 84 | estimate |
| drawn blocks | | | | 6190 | layout |
| periphery not drawn | | | | 5618 | estimate |
| macro, blocks only | | | | 11808 | estimate |

Against it stands what a chip designer would otherwise use for 32 words: `make ffarray` takes rtl/rq_ff_array.sv, 32 x 8 enable flip-flops with the macro's pins (CLK, CEN, WEN, A[4:0], D[7:0], Q[7:0]) and a registered read, through the stock OpenROAD flow on sky130hd at the macro's 20 ns cycle (flow/ff_array.sh, build/ff_array, doc/ff_array.csv):

| figure | flip-flop array, stock flow | Raven-Quad |
|---|---|---|
| standard-cell area | 12065 um2 (264 flip-flops, 7928 um2 of them) | |
| die area | 30151 um2 (core 28858 um2, 41.8 % used) | about 11800 um2 of blocks, estimate above |
| power | 1128 uW at tt, 1.8 V, 25 C, the flow's default activity (inputs toggling 0.1 a cycle) | 198.9 uW at tt, a write and a read alternating with every bit changing (power row, CI run of 9b3b874, extracted sub-block, periphery schematic) |

The two power figures do not share an activity, so they compare only in size. The flow's setup slack at tt is 0.86 ns and its route has no DRC or antenna violation.

![rq_subblock layout](doc/rq_subblock_layout.png)

![rq_sense_amp layout](doc/rq_sense_amp_layout.png) ![rq_sae_timer layout](doc/rq_sae_timer_layout.png)

## Run time

Each macro bench holds one macro in one ngspice run of about 2.6 GB, and a slice bench (one sub-block with the whole periphery) about 1.5 GB. The gate cells hold fixed sizes, because ngspice keeps all 37 model bins of a kit device whose width is a parameter: with parametrised gates a macro run spent 59 to 66 s expanding its netlist and 30 s parsing it, now 13 and 3 s (design notes). Every run sets ngspice's device bypass, which skips a device whose terminals have not moved, and cut the device evaluation of a pattern run by 29 % with the same time points. `make test` runs `signoff run` on the macro's configuration with SIGNOFF_JOBS runs at once, one a core and as many as fit in the free memory at 2.8 GB a run with 1.5 GB kept for the drawn sub-block's configuration, which runs beside it with one job; on a two-core machine with 24 GB that is two, on this eight-core machine seven.

`.ci/run` on a clean clone of 4145f82 with an empty HOME ended with exit 0 and SIGNOFF PASS on both configurations in 164.4 CPU minutes (162.8 user and 1.6 system, the shell's `times` over every process it started) and 58.8 minutes on this machine (eight cores, 23.5 GB), within the project's budget of 200 CPU minutes but not its 150 aim. Other runs of the project shared the machine at a lower priority, so the Makefile found memory for three macro runs at once, and the wall time is longer than the machine alone would give; the CPU minutes are the run's own. A second clean-clone run, of d09a5c7 (the same circuits and benches, with the documents, the pending list, doc/mismatch.csv and the compare command of rqmeasure.pattern as they now stand), on the otherwise idle machine with seven macro runs at once, ended with exit 0 and SIGNOFF PASS on both configurations in 164.5 CPU minutes (162.8 user and 1.7 system) and 29.4 minutes, with the same figures row for row. The latest clean-clone run, of 9b3b874 on the otherwise idle machine, adds the configurations of the drawn sense amplifier and timer (beside the macro with one job each) and ended with exit 0 and SIGNOFF PASS on all four configurations in 180.0 CPU minutes (177.4 user and 2.5 system) and 31.1 minutes; the amplifier's offset row and its fault, 30 samples each, took 5.5 minutes each on their one job, and the timer's configuration 1.5 minutes. A further clean-clone run, of c10ecf1 (the same circuits, benches and rows, with two measurement helpers shared), ended the same way with the same figures in 195.7 CPU minutes (193.0 user and 2.7 system) and 34.9 minutes, close to the budget; the two runs differ by the machine's speed, which has moved the same benches by about 12 % before. The latest clean-clone run, of de74533 (documents changed only since c10ecf1), ended with exit 0 and SIGNOFF PASS on all four configurations with 285.2 CPU minutes (282.0 user and 3.3 system) and 49.8 minutes, above the budget. Its six pattern runs took 187 minutes from first to last output against 114.2 in the run of 4145f82 (table below), so the machine ran the same benches about 1.6 times slower. The earlier records of the same kind are 182.7 (9bb02d8, the design review's run), 183.8 (ed921d5) and 208.4 CPU minutes (1855f91), with the machine's speed moving the same benches by about 12 %. The minutes of each bench below are the times from each run's start to its last output in the run folders of the 4145f82 run, one thread a run, so they include a little waiting.

On a machine with two cores and 24 GB the Makefile starts two macro runs at once beside the sub-block's configuration, so the same run would take about 85 to 95 minutes there: half the CPU minutes of the two runs, and the faults' short runs at the end. That is an estimate from these runs, not a run on two cores.

| bench | runs | minutes |
|---|---|---|
| pattern: five corners and ss, 1.62 V, 125 C | 6 | 114.2 |
| subblock, in the drawn sub-block's configuration | 5 | 17.6 |
| retention | 5 | 7.4 |
| holdwake | 1 | 5.3 |
| race | 6 | 4.8 |
| model | 5 | 3.8 |
| clkhigh | 5 | 3.3 |
| energy | 1 | 2.9 |
| offset (sa_offset) | 30 | 2.8 |
| power | 1 | 2.7 |
| overlap (precharge_after_wordline, write_mux_after_wordline) | 5 | 1.6 |
| flow (OpenROAD on rq_bist) | 1 | 1.3 |
| leakage | 1 | 0.7 |
| snm, logic, reset, the three faults, DRC, LVS and extraction | | about 4 |
| the drawn amplifier's and timer's configurations (run of 9b3b874): offset and its fault, 30 samples each, timerrun at five corners, DRC, LVS and extraction | 65 | about 13 |
| all, from the shell's `times` | | 164.4 CPU minutes (4145f82), 180.0 and 195.7 with the drawn amplifier and timer (9b3b874, c10ecf1), 285.2 on a slower machine (de74533) |

The pattern bench is two thirds of the run. Its cost is set by the accuracy that its split needs: every setting of ngspice's error control that thins its points moves the sense-enable edge by 100 to 300 ps (design notes), so the pattern runs keep the default error control and only the largest step and the Newton tolerances were eased.

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, KLayout's Python module, Icarus Verilog (iverilog, vvp), the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, matplotlib for the plots, and `signoff`, the sign-off command installed on the machine (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which `make test` prints.

Run the main job, the pattern bench at the typical corner:

    make pattern

Run the tests (the measurement unit tests, the check that generated netlists are current, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs the system and Python packages that these commands use and then calls `make test`. The runs outside CI are `make trim` (writes trim/codes.spice and trim/record.csv), `make sweeps` (doc/model_sweeps.csv and doc/model_failure.png), `make plots` (the datasheet's read and split plots, from a model run at tt and the runs of `make tracking`), `make codes CODE=K`, `make tracking`, `make -j 4 crossings`, `make mismatch`, `make powerblocks`, `make blockruns`, `make area` (the area estimate) and `make ffarray` (the flip-flop array through the stock flow).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit per block, and the gate cells at fixed sizes (`rq_inv`, `rq_inv_x2`, `rq_nand2_min` and the others), because ngspice keeps every model bin of a kit device whose size is a parameter; `rq_subblock.spice` is written by `gen_subblock.py` and `raven_quad.spice` (with the split-supply, all-blocks and one-sub-block variants in benches/) by `gen_top.py` |
| layout/ | `rq_subblock.py` (the sub-block and its leaf cells), `rq_sense_amp.py` and `rq_sae_timer.py`, which draw the three blocks, `rules.py`, their shared layers and rules, and `plot.py`, which draws the pictures in doc/ |
| benches/ | plain ngspice decks, one per row of the specification, the register race bench, the block runs, the slice benches and the model's two decks; the stimulus files are written by `gen_pattern.py`; `logic/` holds the self-test's benches |
| trim/ | `codes.spice`, the trim code of each process, and `record.csv`, the figures of every code run; both written by `make trim` |
| model/ | the read model (`split.py`), its bench (`bench.py`), the mismatch sigmas it reads (`mismatch.py`) and the sweeps (`sweeps.py`) |
| rtl/ | the self-test controller `rq_bist.sv`, the behavioural macro `raven_quad_model.sv` of its bench, and `rq_ff_array.sv`, the flip-flop array of the area comparison |
| flow/ | `run.sh`, which takes rq_bist through the stock OpenROAD flow, with its configuration, SDC and per-corner report, and `ff_array.sh` with `ff_array/`, the same for the flip-flop array |
| rqmeasure/ | the Python measurements of the pattern, energy and mismatch runs, the read-by-read comparison of two pattern records (`python3 -m rqmeasure.pattern compare`), the trim bench and selection, the timer's trim linearity (`trim_dnl`), the macro's area estimate (`area`), the logic benches' runner and the parsers of the two flows' reports |
| signoff/ | the four sign-off configurations (the macro and the three drawn blocks), their locked limits and the pending list |
| tests/ | unit tests, planted faults (`faults/`), own test inputs (`cases/`) and files copied from flow runs (`fixtures/`) |
| doc/ | the datasheet, the design review, the notes on design failures, the mismatch table, the model's sweeps, the plots and their generator `plots.py`, the flip-flop array's figures (`ff_array.csv`, written by `make ffarray`) and the layout pictures |
