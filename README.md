# Raven-Quad

Raven-Quad is a synchronous single-port SRAM hard macro of 32 words by 8 bits on SKY130, for handheld processor chips. It is built by array partitioning: the 256 cells form four 8x8 sub-blocks, each row one word and each sub-block with its own local bitlines, precharge and replica column. Two address bits select the sub-block and three its row, so an access moves one wordline of eight cells and the eight bitline pairs of one sub-block. Sense enable is self-timed: a replica column in each sub-block, whose eight replica cells sit on a dummy wordline loaded like a read wordline, trips a detector, and a delay stage whose ramp is discharged by copies of a read cell adds a 3-bit binary-weighted trim set on pins. The macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 under `$PDK_ROOT`; the sub-block is drawn (layout/) and simulated from its extracted netlist in every macro bench, and the periphery is simulated as its schematic. A production-trim target picks the trim code of each process, a Python model of the read (model/) carries the failure-probability sweeps, a self-test controller (rtl/rq_bist.sv) writes and reads the macro through its pins and goes through the stock OpenROAD flow, and doc/datasheet.rst is the macro's datasheet.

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

The table comes from `signoff run signoff/raven_quad.toml` and `signoff run signoff/rq_subblock.toml` inside `.ci/run` on a clean clone of commit 1855f91, at the five corners of the locked limits (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.98 V -40 C, fs 1.62 V 125 C), with the extracted sub-block and the production codes of trim/codes.spice (code 3 at tt, ss, ff and fs, code 2 at sf). "Worst" is the worst corner. Both configurations end SIGNOFF PASS: every row of the specification is met at every corner, the faults fail their rows, and the drawn sub-block is clean in DRC and matches in LVS. Only a last line of SIGNOFF PASS from `signoff run` is signed off; signoff/pending still lists the project's own design aims that are not met, which are not rows of the specification.

| row | limit | tt | ss | ff | sf | fs | worst | status |
|---|---|---|---|---|---|---|---|---|
| errors, all 256 bits, three patterns (pattern) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access time, CLK to Q, 20 fF (pattern) | at most 6 ns | 2.62 | 3.99 | 1.99 | 2.09 | 3.21 | 3.99 ns | met |
| split at sense enable, smallest (pattern) | at least 80 mV | 120.6 | 146.1 | 107.0 | 136.9 | 86.0 | 86.0 mV | met |
| split at sense enable, largest (pattern) | at most 300 mV | 140.3 | 170.0 | 122.3 | 154.6 | 103.6 | 170.0 mV | met |
| read SNM at 1.62 V, worse of -40 and 125 C, bitcell schematic (snm) | at least 130 mV | 467.5 | 480.8 | 451.7 | 419.4 | 505.3 | 419.4 mV | met |
| sense-amplifier offset sigma, 30 seeds, amplifier schematic (offset) | at most 12 mV | 6.76 | | | | | 6.76 mV | met |
| power, 50 MHz, alternating write and read (power) | at most 200 uW | 196.0 | | | | | 196.0 uW | met |
| standby leakage, 1.98 V, 125 C (leakage) | at most 25 uA | | | 1.50 | | | 1.50 uA | met |
| read energy against all sub-blocks enabled, stretch (energy) | at most 65 % | 56.5 | | | | | 56.5 % | met |
| retention at 1.2 V, 125 C, stretch (retention) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| drawn sub-block alone, extracted, three patterns (subblock) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model split against the transistors (model) | at most 15 % | 2.40 | 8.50 | 13.16 | 13.90 | 2.16 | 13.90 % | met |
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
| split_low_slow_hot (pattern) | at least 80 mV | 91.4 mV | ss, 1.62 V, 125 C |
| errors_slow_hot (pattern) | 0 | 0 | ss, 1.62 V, 125 C |
| cen_hold_sae_shift (holdwake) | at most 0.25 trim step | 0.015 step (1.9 ps of 123.1 ps) | ss, 1.62 V, 125 C |
| wake_sae_shift (holdwake) | at most 0.25 trim step | 0.029 step (3.6 ps of 123.1 ps) | ss, 1.62 V, 125 C |
| holdwake_errors (holdwake) | 0 | 0 | ss, 1.62 V, 125 C |
| race_margin: register settling against the edge that takes it (race) | at least 60 ps | 101.8 (tt), 129.7 (ss), 91.9 (ff), 96.7 (sf), 110.8 ps (fs) | the real registers, clock generator, block select and drivers |
| race_margin_fast_cold (race) | at least 60 ps | 75.7 ps | ff, 1.98 V, -40 C |

The pattern bench writes and reads the checkerboard (even words 0x55, odd words 0xAA), its inverse, and a pass with a different value in every word, and it checks a read of opposite data right after a write in each sub-block. A read takes 5.10 pJ, against 9.03 pJ for the same macro with every sub-block enabled (energy at tt). The smallest split, 86.0 mV at fs, is the production code's: code 3 is what the rule gives for fs at 1.8 V, 27 C (trim codes below), and fs loses about a fifth of its split when hot at low supply. It meets the 80 mV limit but not the project's 90 mV aim, and signoff/pending lists it as split_margin. In every race run the largest glitch on a line that must stay low (the write enables, the write mux, the read and access windows and the block lines) stays below 2.7 mV. The leakage and retention benches start from the checkerboard in every cell and write one word before the hold (doc/design_notes.rst). The three planted faults of this configuration each fail their row in the same run: the bitcell with its pull-down and access sizes swapped (read_snm), the precharge released late, overlapping the wordline (model_split), and the self-test comparing the inverse pass against the true pattern (logic_bench); the drawn sub-block with a missing contact fails lvs in signoff/rq_subblock.toml. Open items are listed in signoff/pending with their reasons and figures.

## Interface timing

The pattern bench runs every access at the least times below, with inputs driven through 50 ohm with 50 ps edges and 20 fF on each output. They hold at the five corners of the results table and at the four crossings below.

| parameter | value | reason |
|---|---|---|
| CLK high, least | 5.0 ns | slowest read, CLK rise to Q (3.99 ns at ss, 1.62 V, -40 C, CI run), with margin |
| CLK high, most | none | sense enable fires once an access and the selected block's precharge returns once its wordline has fallen (clkhigh, 1 us of CLK high at every corner and crossing) |
| CLK low, least | 3.0 ns | bitline and sense-line precharge after a write, ahead of an opposite read |
| input setup to CLK rise | 3.0 ns | inputs change at the falling edge in the bench |
| input hold after CLK rise | 0.3 ns | CEN rises at this time after a read (holdwake, pattern) |
| t_wake, CEN fall to CLK rise after a deselected cycle or standby | 3.0 ns | the input setup time: nothing is biased between accesses, so nothing has to settle |

The holdwake bench (one sub-block with the real registers, clock generator, block select and drivers, 10 ps largest step) compares the sense-enable delay of two reads with an ordinary read of the same word. In the CI run at ss, 1.62 V, 125 C (step 123.1 ps, extracted sub-block) the read with CEN rising at its 0.3 ns hold fires 1.9 ps later, and the first read after 20 ns of standby with CEN falling 3.0 ns ahead fires 3.6 ps later, both under a tenth of a trim step. The pattern bench prints the same two shifts, but its saved points lie 100 to 150 ps apart across the sense-enable edge, so its figures (up to 128 ps) show the bench's resolution, not the circuit.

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

The untrimmed figures use code 4, the middle of the range. They come from the pattern bench at code 4 at each corner (`signoff sim signoff/raven_quad.toml pattern_code --corner P --at code=4`, build/untrimmed_a, _b and _c, extracted sub-block), run with the 250 ps largest step and default tolerances that the pattern bench used before its solver settings changed (design notes):

| corner | errors | access (ns) | split, smallest (mV) | split, largest (mV) |
|---|---|---|---|---|
| tt | 0 | 2.70 | 134.5 | 162.1 |
| ss | 0 | 4.16 | 158.2 | 188.6 |
| ff | 0 | 2.06 | 121.9 | 142.3 |
| sf | 0 | 2.20 | 172.7 | 205.4 |
| fs | 0 | 3.39 | 100.2 | 120.6 |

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

The pattern bench was run at the crossings of the specification's ranges with each process's production code (`signoff sim signoff/raven_quad.toml pattern_code --corner P --at vdd=V --at temp=T --at code=K`, extracted sub-block); ss, 1.62 V, 125 C is the CI run's row split_low_slow_hot.

| crossing | code | pattern errors | access (ns) | split, smallest (mV) | split, largest (mV) | run |
|---|---|---|---|---|---|---|
| ss 1.62 V 125 C | 3 | 0 | 3.93 | 91.4 | 113.4 | CI run 1855f91, row split_low_slow_hot |
| ff 1.62 V 125 C | 3 | 0 | 2.73 | 95.5 | 110.4 | an earlier run on the present timer and codes, with the 250 ps largest step; its folder was not kept |
| fs 1.62 V -40 C | 3 | 0 | 3.15 | 124.5 | 141.5 | build/crossings_new/fs_1.62_-40 |
| sf 1.62 V 125 C | 2 | 0 | 3.27 | 97.1 | 108.9 | build/crossings_new/sf_1.62_125 |

Every crossing keeps zero errors and a split above 90 mV. The block benches of `make crossings` (cellrun, timerrun, readpath, clkhigh and the subblock bench at each crossing) were not run again on this timer; signoff/pending lists them as crossings. The pattern bench's split carries up to about 10 mV of error from its time step (design notes), which is why the project aims at 90 mV and not at the 80 mV limit.

## Mismatch

`make mismatch` runs readspread (one extracted sub-block with the whole periphery, a read at the production code through the real control path), cellrun and the offset bench, each with 30 fixed-seed mismatch samples at every corner (build/mismatch, table in doc/mismatch.csv, written by the target). The model bench takes its mismatch sigmas from that table. Figures of the present timer and codes:

| corner | cell current, mean / sigma (uA) | WL to SAE, mean / sigma (ps) | split, mean / sigma (mV) | smallest sampled split (mV) | errors | offset, mean / sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 40.6 / 0.97 | 716.1 / 15.5 | 128.1 / 3.7 | 118.0 | 0 | 1.8 / 6.76 |
| ss | 33.5 / 0.75 | 1048 / 32.7 | 147.9 / 6.2 | 136.6 | 0 | 1.9 / 6.61 |
| ff | 42.7 / 1.25 | 581.6 / 11.1 | 114.1 / 3.0 | 108.7 | 0 | 1.4 / 6.89 |
| sf | 70.3 / 1.25 | 504.1 / 8.0 | 139.3 / 3.8 | 131.2 | 0 | 1.8 / 6.81 |
| fs | 21.3 / 0.45 | 972.1 / 20.5 | 97.9 / 2.6 | 93.6 | 0 | 1.6 / 6.56 |

The split is the smaller of the eight bits of a read. The smallest sampled split is at least 90 mV at every corner (93.6 mV at fs). The offset's mean plus and minus three sigma lies within -19.3 and 22.3 mV at every corner. cellrun gives the cell current alone (tt 40.2 / 0.51 uA, fs 21.6 / 0.30 uA) and the replica trip (tt 79.1 / 0.33 ps). Each run is a transistor simulation with the extracted sub-block and the periphery's schematic.

## Read model

model/ is a Python model of the read (model/split.py). The selected cell discharges its side of the sense line with its read current from the time the wordline turns it on until SAE, so the split is I_cell t_dev / C_sense. The development time t_dev runs from the point where the cell current reaches half its value to SAE, at the applied code, less the lag of the shared sense line behind the local bitline through the read mux. A bit is read wrong when its split falls short of the sense amplifier's offset. Split and offset are taken as normal: the split's sigma comes from the cell-current sigma and the wordline-to-SAE sigma, and the offset sigma from the offset bench, each over 30 fixed-seed mismatch samples at the corner in make mismatch (doc/mismatch.csv). The sweeps run the offset deck under the same 30 seeds at each of their points. A read fails when any of its 8 bits does, the macro when any of its 256 cells does.

The model bench (`python3 -m model.bench`, bench model) takes the model's inputs at each corner from block runs with ideal control edges (benches/model_blocks.spice: one extracted sub-block with real wordline drivers, timer and sense amplifier), and compares the model's split with the smallest of 16 bits of a short transistor read of one sub-block through the real registers, clock generator, block select and precharge (benches/model_read.spice, two reads at the production code). A fault in the control path therefore moves the transistors and leaves the model where it was. Figures of the CI run (1855f91, extracted sub-block, production codes):

| corner | I_cell (uA) | C_sense (fF) | replica trip (ps) | WL to SAE (ps) | t_dev (ps) | block runs' split (mV) | model split (mV) | transistor split (mV) | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 37.6 | 157.1 | 155.4 | 737.0 | 532.9 | 135.0 | 127.4 | 130.6 | 2.40 % |
| ss | 31.7 | 159.3 | 216.3 | 1081.2 | 827.4 | 166.6 | 164.8 | 151.9 | 8.50 % |
| ff | 41.8 | 157.7 | 129.1 | 580.1 | 382.1 | 116.8 | 101.2 | 116.6 | 13.16 % |
| sf | 63.8 | 158.3 | 105.7 | 509.6 | 310.3 | 143.6 | 125.1 | 145.3 | 13.90 % |
| fs | 21.0 | 156.7 | 217.3 | 979.5 | 723.0 | 98.9 | 97.0 | 99.1 | 2.16 % |

The model's worst error, 13.9 % at sf, 1.98 V, -40 C, is within the specification's 15 % but close to it. At ff and sf the block runs with ideal edges agree with the transistor read within 1.2 %, so the error there is the equation's: the present timer leaves only 310 to 380 ps of development at the fast corners, and the 99 to 107 ps of sense-line lag that the model takes off it is then a large part of it, while the sense line does develop during part of that lag. At ss the control path's shorter wordline-to-SAE time gives most of the 8.5 %. The planted fault (tests/faults/precharge_late.patch: the block select's precharge-release drivers at minimum width with a 1 um channel, so the precharge overlaps the wordline) leaves the model's inputs where they were and drops the transistor read far below it, so model_split fails.

The sweeps and their figures below are from the timer before this one (codes 1) and were not made again on the present timer and codes; signoff/pending lists them as model_sweeps. `make sweeps` runs the block runs and the offset deck at codes 0 and 7 over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C at every process (build/sweeps, 45 points) and writes the model's failure probability against code, supply and temperature into doc/model_sweeps.csv and doc/model_failure.png. These figures come from the model, not from transistor runs of each point.

At the production code 1 the smallest model split over the whole range is 105.0 mV (fs, 1.62 V, 125 C) and the largest failure probability of a macro read, any of its 256 cells, is 10^-47.7 (ss, 1.62 V, 125 C, where the wordline-to-SAE sigma is largest); at code 0 it would be 10^-39.0 there. The split's spread from mismatch (1.6 to 4.6 mV) and the offset sigma (5.2 to 5.7 mV) are small against a split of 100 mV or more, so the probability lies far out in a normal tail that no sampled run reaches; what it shows is that the split, not mismatch, limits the read. On the present timer and codes the model bench gives, at the five corners only, a largest failure probability of a macro read of 10^-33.2 (ff) with the sigmas of make mismatch (CI run of 1855f91).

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

The power bench (50 MHz, alternating write and read, every bit changing) reads @@POWER@@ uW at tt with the extracted sub-block (results table). `make powerblocks` repeats it with each block class on its own supply (build/powerblocks/blocks, extracted sub-block, production code 3), against the architecture's per-block budget:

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

The sub-block is drawn by layout/rq_subblock.py (klayout.db) under the kit's logic rules; `make layout` writes build/gds/rq_subblock.gds and doc/rq_subblock_layout.png. `signoff run signoff/rq_subblock.toml` gives 0 DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match (489 devices).

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| rq_bitcell, and rq_replica_cell from the same drawing | 5.42 | 2.58 | 13.98 |
| precharge, equaliser and read and write mux leg, per column | 5.42 | 5.00 | 27.10 |
| rq_subblock: 8x8 cells, replica column, mux row, taps | 52.61 | 23.26 | 1223.7 |

The 64 data cells fill 73 % of the sub-block. The long access (0.42/1.3) and pull-up (0.42/1.0) devices that set the read current make the cell large. The periphery is not drawn, so the macro has no area yet. Wiring capacitance per line in the extracted netlist (`signoff extract signoff/rq_subblock.toml`, build/work/layout/extract): bitline 5.1 fF, complement 4.85 fF, replica bitline 4.4 fF, wordline 13.0 fF, dummy wordline 14.5 fF.

![rq_subblock layout](doc/rq_subblock_layout.png)

## Run time

Each macro bench holds one macro in one ngspice run of about 2.6 GB, and a slice bench (one sub-block with the whole periphery) about 1.5 GB. The gate cells hold fixed sizes, because ngspice keeps all 37 model bins of a kit device whose width is a parameter: with parametrised gates a macro run spent 59 to 66 s expanding its netlist and 30 s parsing it, now 13 and 3 s (design notes). Every run sets ngspice's device bypass, which skips a device whose terminals have not moved, and cut the device evaluation of a pattern run by 29 % with the same time points. `make test` runs `signoff run` on the macro's configuration with SIGNOFF_JOBS runs at once, one a core and as many as fit in the free memory at 2.8 GB a run with 1.5 GB kept for the drawn sub-block's configuration, which runs beside it with one job; on a two-core machine with 24 GB that is two, on this eight-core machine seven.

`.ci/run` on a clean clone of 1855f91 took 208.4 CPU minutes (206.0 user and 2.4 system, the shell's `times` over every process it started) and 38.7 minutes on this machine (eight cores, 23.5 GB, seven macro runs at once), against the project's budget of 200 CPU minutes. The same benches on a clean clone of ed921d5, which changed only the Makefile's pattern target and the documents, took 183.8 CPU minutes (181.6 user and 2.2 system) in 41.5 minutes, with six macro runs at once because `make pattern` on a fresh clone shared the machine, and gave the same figures. The machine's speed moves the total by about 12 %, so the budget is met on the last run but not with a margin that covers that spread; signoff/pending lists it as ci_time. The run before it, on 00a38d1, took 238.7 CPU minutes in 54 minutes, with the untrimmed pattern runs sharing the machine at low priority. The minutes of each bench below are the times from each run's start to its last output in the run folders of the 1855f91 run, one thread a run, so they include a little waiting. Every bench of that run took 10 to 20 % longer than the same bench in the run before it, the pattern bench too, although its new settings took 13 % less CPU on a 415 ns cut of its deck; the machine's speed moves the total by as much as that change saved.

On a machine with two cores and 24 GB the Makefile starts two macro runs at once beside the sub-block's configuration, so the same run would take about 95 to 110 minutes there: half the CPU minutes of the two runs, and the faults' short runs at the end. That is an estimate from these runs, not a run on two cores, and it leaves little of the 120 minutes.

| bench | runs | minutes |
|---|---|---|
| pattern: five corners and ss, 1.62 V, 125 C | 6 | 139.5 |
| subblock, in the drawn sub-block's configuration | 5 | 18.3 |
| retention | 5 | 8.8 |
| holdwake | 1 | 7.9 |
| race | 6 | 6.7 |
| model | 5 | 6.0 |
| clkhigh | 5 | 5.0 |
| model again, under the late-precharge fault | 5 | 4.9 |
| offset (sa_offset) | 30 | 4.0 |
| energy | 1 | 3.9 |
| power | 1 | 3.3 |
| leakage | 1 | 1.7 |
| flow (OpenROAD on rq_bist) | 1 | 1.5 |
| snm, logic, reset, the two other faults, DRC, LVS and extraction | | under 1 |
| all, from the shell's `times` | | 208.4 CPU minutes |

The pattern bench is two thirds of the run. Its cost is set by the accuracy that its split needs: every setting of ngspice's error control that thins its points moves the sense-enable edge by 100 to 300 ps (design notes), so the pattern runs keep the default error control and only the largest step and the Newton tolerances were eased.

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, KLayout's Python module, Icarus Verilog (iverilog, vvp), the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, matplotlib for the plots, and `signoff`, the sign-off command installed on the machine (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which `make test` prints.

Run the main job, the pattern bench at the typical corner:

    make pattern

Run the tests (the measurement unit tests, the check that generated netlists are current, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs the system and Python packages that these commands use and then calls `make test`. The runs outside CI are `make trim` (writes trim/codes.spice and trim/record.csv), `make sweeps` (doc/model_sweeps.csv and doc/model_failure.png), `make plots` (the datasheet's read and split plots, from a model run at tt and the runs of `make tracking`), `make codes CODE=K`, `make tracking`, `make -j 4 crossings`, `make mismatch`, `make powerblocks` and `make blockruns`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit per block, and the gate cells at fixed sizes (`rq_inv`, `rq_inv_x2`, `rq_nand2_min` and the others), because ngspice keeps every model bin of a kit device whose size is a parameter; `rq_subblock.spice` is written by `gen_subblock.py` and `raven_quad.spice` (with the split-supply, all-blocks and one-sub-block variants in benches/) by `gen_top.py` |
| layout/ | `rq_subblock.py`, which draws the leaf cells and the sub-block, and `plot.py`, which draws the picture in doc/ |
| benches/ | plain ngspice decks, one per row of the specification, the register race bench, the block runs, the slice benches and the model's two decks; the stimulus files are written by `gen_pattern.py`; `logic/` holds the self-test's benches |
| trim/ | `codes.spice`, the trim code of each process, and `record.csv`, the figures of every code run; both written by `make trim` |
| model/ | the read model (`split.py`), its bench (`bench.py`), the mismatch sigmas it reads (`mismatch.py`) and the sweeps (`sweeps.py`) |
| rtl/ | the self-test controller `rq_bist.sv` and the behavioural macro `raven_quad_model.sv` of its bench |
| flow/ | `run.sh`, which takes rq_bist through the stock OpenROAD flow, with its configuration, SDC and per-corner report |
| rqmeasure/ | the Python measurements of the pattern, energy and mismatch runs, the read-by-read comparison of two pattern records (`python3 -m rqmeasure.pattern compare`), the trim bench and selection, the logic benches' runner and the flow's report parser |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | unit tests, planted faults (`faults/`), own test inputs (`cases/`) and files copied from flow runs (`fixtures/`) |
| doc/ | the datasheet, the design review, the notes on design failures, the mismatch table, the model's sweeps, the plots and their generator `plots.py`, and the layout picture |
