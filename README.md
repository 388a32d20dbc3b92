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
           |            |         +--+--------+--+    | hold latch     |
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

The table comes from `signoff run signoff/raven_quad.toml` and `signoff run signoff/rq_subblock.toml` inside `.ci/run` on a clean clone of commit eb4f6fa, at the five corners of the locked limits (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.98 V -40 C, fs 1.62 V 125 C), with the extracted sub-block and the production codes of trim/codes.spice (code 1 at every process). "Worst" is the worst corner. Both configurations end SIGNOFF PASS: every row of the specification is met at every corner, the faults fail their rows, and the drawn sub-block is clean in DRC and matches in LVS. Only a last line of SIGNOFF PASS from `signoff run` is signed off; signoff/pending still lists the project's own design aims that are not met, which are not rows of the specification.

| row | limit | tt | ss | ff | sf | fs | worst | status |
|---|---|---|---|---|---|---|---|---|
| errors, all 256 bits, three patterns (pattern) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access time, CLK to Q, 20 fF (pattern) | at most 6 ns | 2.66 | 3.98 | 2.07 | 2.19 | 3.33 | 3.98 ns | met |
| split at sense enable, smallest (pattern) | at least 80 mV | 132.1 | 141.3 | 116.7 | 180.6 | 88.1 | 88.1 mV | met |
| split at sense enable, largest (pattern) | at most 300 mV | 154.3 | 166.7 | 135.2 | 199.3 | 105.7 | 199.3 mV | met |
| read SNM at 1.62 V, worse of -40 and 125 C, bitcell schematic (snm) | at least 130 mV | 467.5 | 480.8 | 451.7 | 419.4 | 505.3 | 419.4 mV | met |
| sense-amplifier offset sigma, 30 seeds, amplifier schematic (offset) | at most 12 mV | 5.62 | | | | | 5.62 mV | met |
| power, 50 MHz, alternating write and read (power) | at most 200 uW | 189.3 | | | | | 189.3 uW | met |
| standby leakage, 1.98 V, 125 C (leakage) | at most 25 uA | | | 1.33 | | | 1.33 uA | met |
| read energy against all sub-blocks enabled, stretch (energy) | at most 65 % | 54.6 | | | | | 54.6 % | met |
| retention at 1.2 V, 125 C, stretch (retention) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| drawn sub-block alone, extracted, three patterns (subblock) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model split against the transistors (model) | at most 15 % | 2.12 | 10.11 | 6.23 | 0.02 | 4.13 | 10.11 % | met |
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
| split_low_slow_hot (pattern) | at least 80 mV | 94.1 mV | ss, 1.62 V, 125 C |
| errors_slow_hot (pattern) | 0 | 0 | ss, 1.62 V, 125 C |
| cen_hold_sae_shift (holdwake) | at most 0.25 trim step | 0.043 step (5.3 ps of 123.8 ps) | ss, 1.62 V, 125 C |
| wake_sae_shift (holdwake) | at most 0.25 trim step | 0.070 step (8.7 ps of 123.8 ps) | ss, 1.62 V, 125 C |
| holdwake_errors (holdwake) | 0 | 0 | ss, 1.62 V, 125 C |

The pattern bench writes and reads the checkerboard (even words 0x55, odd words 0xAA), its inverse, and a pass with a different value in every word, and it checks a read of opposite data right after a write in each sub-block. A read takes 4.78 pJ, against 8.75 pJ for the same macro with every sub-block enabled (energy at tt). The smallest split, 88.1 mV at fs, is the production code's: code 1 is what the rule gives at 1.8 V, 27 C (trim codes below). The leakage and retention benches start from the checkerboard in every cell and write one word before the hold (doc/design_notes.rst); with 32 writes, on commit 153f61a, leakage read 1.54 uA. The three planted faults of this configuration each fail their row in the same run: the bitcell with its pull-down and access sizes swapped (read_snm), the precharge released late, overlapping the wordline (model_split), and the self-test comparing the inverse pass against the true pattern (logic_bench); the drawn sub-block with a missing contact fails lvs in signoff/rq_subblock.toml. Open items are listed in signoff/pending with their reasons and figures.

## Interface timing

The pattern bench runs every access at the least times below, with inputs driven through 50 ohm with 50 ps edges and 20 fF on each output. They hold at the five corners of the results table and at the four crossings below.

| parameter | value | reason |
|---|---|---|
| CLK high, least | 5.0 ns | slowest read, CLK rise to Q (3.98 ns at ss, 1.62 V, -40 C), with margin |
| CLK high, most | none | sense enable fires once an access and the selected block's precharge returns once its wordline has fallen (clkhigh, 1 us of CLK high at every corner and crossing) |
| CLK low, least | 3.0 ns | bitline and sense-line precharge after a write, ahead of an opposite read |
| input setup to CLK rise | 3.0 ns | inputs change at the falling edge in the bench |
| input hold after CLK rise | 0.3 ns | CEN rises at this time after a read (holdwake, pattern) |
| t_wake, CEN fall to CLK rise after a deselected cycle or standby | 3.0 ns | the input setup time: nothing is biased between accesses, so nothing has to settle |

The holdwake bench (one sub-block with the real registers, clock generator, block select and drivers, 10 ps largest step) compares the sense-enable delay of two reads with an ordinary read of the same word. The read with CEN rising at its 0.3 ns hold fires 2.0 ps later at tt (step 82.8 ps, build/runs/hw1) and 5.3 ps later at ss, 1.62 V, 125 C (step 123.8 ps, build/runs/hw2); the first read after 20 ns of standby with CEN falling 3.0 ns ahead fires 3.6 and 8.7 ps later. Both stay under a tenth of a trim step (extracted sub-block). The pattern bench prints the same two shifts, but its saved points lie 100 to 150 ps apart across the sense-enable edge, so its figures (up to 115 ps) show the bench's resolution, not the circuit.

## Stability and start-up

The macro holds no feedback amplifier and no self-biased block. The sense amplifier is a latch that regenerates only while SAE is high, and the timer's ramp is discharged by read-cell copies that the access window and the replica detector switch, with no bias or reference between accesses. There is therefore no loop whose stability, and no bias point whose start-up, has to be shown.

## Trim codes

Each process takes its trim code by the production rule at 1.8 V and 27 C: the smallest code at which the whole macro reads every bit with zero errors and at least 100 mV of split, plus one step. `make trim` runs the trim bench (`python3 -m rqmeasure.trim bench`) at each process: one ngspice process in pipe mode holds the whole macro with the pattern stimulus and the extracted sub-block, and the code is stepped from 0 with alterparam and reset until a code passes, so the netlist is read once. The selection adds the step and writes trim/codes.spice and trim/record.csv, both generated; it writes nothing when a process has no passing code, when a pick would exceed 7, or when a run failed or its record is garbled (tests/test_trim.py). The run that chose the committed codes is build/trim:

| process | code 0: errors | split, smallest (mV) | split, largest (mV) | access (ns) | production code |
|---|---|---|---|---|---|
| tt | 0 | 120.3 | 130.1 | 2.57 | 1 |
| ss | 0 | 116.4 | 129.8 | 3.06 | 1 |
| ff | 0 | 118.6 | 132.0 | 2.20 | 1 |
| sf | 0 | 130.6 | 147.6 | 2.67 | 1 |
| fs | 0 | 112.7 | 120.5 | 2.56 | 1 |

Code 0 passes at every process, so every process takes code 1, the code that the earlier pick by hand from `make codes CODE=0` gave. That code 0 already passes means the trim range starts too high: the rule cannot find the 100 mV point from below. This is listed in signoff/pending.

The untrimmed figures use code 4. The pattern bench at code 4 at each corner (`signoff sim signoff/raven_quad.toml pattern_code --at code=4`, build/untrimmed, extracted sub-block) beside the trimmed figures of the CI run (code 1):

| corner | errors, code 1 / code 4 | access, code 1 / code 4 (ns) | split smallest, code 1 / code 4 (mV) | split largest, code 1 / code 4 (mV) |
|---|---|---|---|---|
| tt | 0 / 0 | 2.66 / 2.89 | 132.1 / 172.3 | 154.3 / 213.8 |
| ss | 0 / 0 | 3.98 / 4.27 | 141.3 / 189.8 | 166.7 / 229.4 |
| ff | 0 / 0 | 2.07 / 2.26 | 116.7 / 151.0 | 135.2 / 188.7 |
| sf | 0 / 0 | 2.19 / 2.35 | 180.6 / 229.9 | 199.3 / 271.8 |
| fs | 0 / 0 | 3.33 / 3.61 | 88.1 / 119.8 | 105.7 / 147.6 |

Untrimmed, the smallest split would sit 32 to 49 mV higher and the access 0.16 to 0.29 ns longer; both stay inside the specification's window at code 4 too.

## Tracking over supply and temperature

`make tracking` runs readrun (one extracted sub-block through real wordline drivers, the timer and two sense amplifiers, codes 0 to 7) at every process over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C (build/tracking). The table gives the split at code 0 in mV and, in brackets, its ratio to the 1.8 V, 27 C value of the same process.

| process | 1.62 V -40 C | 1.62 V 27 C | 1.62 V 125 C | 1.8 V -40 C | 1.8 V 27 C | 1.8 V 125 C | 1.98 V -40 C | 1.98 V 27 C | 1.98 V 125 C | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 144.9 (1.13) | 123.1 (0.96) | 100.9 (0.79) | 148.5 (1.16) | 128.2 | 106.2 (0.83) | 152.2 (1.19) | 132.3 (1.03) | 111.4 (0.87) | 21.3 % |
| ss | 146.3 (1.15) | 123.2 (0.97) | 100.7 (0.79) | 148.8 (1.17) | 127.5 | 105.5 (0.83) | 151.8 (1.19) | 131.2 (1.03) | 109.7 (0.86) | 21.0 % |
| ff | 139.9 (1.11) | 120.0 (0.96) | 98.8 (0.79) | 144.2 (1.15) | 125.5 | 104.2 (0.83) | 147.9 (1.18) | 129.4 (1.03) | 109.8 (0.87) | 21.3 % |
| sf | 158.2 (1.14) | 135.9 (0.98) | 109.8 (0.79) | 160.8 (1.16) | 138.6 | 113.7 (0.82) | 162.3 (1.17) | 141.0 (1.02) | 119.3 (0.86) | 20.8 % |
| fs | 129.8 (1.10) | 111.5 (0.94) | 92.1 (0.78) | 135.9 (1.15) | 118.4 | 98.4 (0.83) | 141.9 (1.20) | 124.1 (1.05) | 103.4 (0.87) | 22.3 % |

The ramp current is a cell current, so the step follows the cell: at ss, 1.62 V the cell current falls from 33.3 to 19.2 uA between -40 and 125 C and the step grows from 109.8 to 121.5 ps. The split still falls by 17 to 18 % from 27 to 125 C at 1.8 V at every process; which part of the path causes it has not been separated by a run. The worst ratio, 0.78 at fs, 1.62 V, 125 C, lies just outside the 20 % aim; it is listed in signoff/pending.

## Crossings

`make -j 4 crossings` runs the block benches, clkhigh and the pattern bench at the crossings of the specification's ranges (build/crossings), and the subblock bench of the drawn sub-block (signoff/rq_subblock.toml). Every macro figure is on the extracted sub-block with the production codes.

| crossing | pattern errors | access (ns) | split, smallest (mV) | split, largest (mV) | subblock errors, split (mV) | clkhigh errors, SAE pulses | cell current (uA) | step (ps) | readpath split, code 1 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss 1.62 V 125 C | 0 | 3.94 | 94.1 | 116.6 | 0, 95.8 to 116.4 | 0, 2 | 19.5 | 121.5 | 111.9 |
| ff 1.62 V 125 C | 0 | 2.77 | 99.9 | 117.0 | 0, 100.5 to 117.6 | 0, 2 | 27.7 | 89.5 | 111.8 |
| fs 1.62 V -40 C | 0 | 3.17 | 124.4 | 151.2 | 0, 127.3 to 138.6 | 0, 2 | 35.3 | 79.7 | 135.1 |
| sf 1.62 V 125 C | 0 | 3.35 | 111.1 | 129.0 | 0, 110.7 to 131.8 | 0, 2 | 25.7 | 112.9 | 125.3 |

No row misses at a crossing. ss, 1.62 V, 125 C, where the first design read below 80 mV, stays in the project's own configuration as the rows split_low_slow_hot and errors_slow_hot, with the hold and wake rows of holdwake.

The smallest split of the pattern bench lies 11 to 18 mV below the readpath figure at the same crossing. readpath reads two words of sub-block 0 with a 100 ps largest step; the pattern bench reads all 32 words with a 250 ps largest step, and takes its split at a sense-enable time interpolated over points 100 to 150 ps apart, which at 0.15 mV/ps moves the split by about 10 mV. The two do not yet agree within a few millivolts, and signoff/pending lists it.

## Mismatch

`make mismatch` runs readspread (one extracted sub-block with the whole periphery, a read at the production code through the real control path) and cellrun, each with 30 fixed-seed mismatch samples at every corner (build/mismatch, table in doc/mismatch.csv, written by the target). The sense-amplifier offset is not in readspread; its sigma is the row sa_offset.

| corner | cell current, mean / sigma (uA) | WL to SAE, mean / sigma (ps) | split, mean / sigma (mV) | smallest sampled split (mV) | errors |
|---|---|---|---|---|---|
| tt | 39.9 / 0.78 | 767.6 / 8.5 | 140.0 / 2.5 | 133.6 | 0 |
| ss | 33.8 / 0.69 | 1082 / 25.3 | 153.7 / 4.4 | 141.2 | 0 |
| ff | 44.1 / 1.00 | 624.9 / 8.9 | 125.0 / 3.3 | 120.0 | 0 |
| sf | 71.4 / 0.97 | 613.4 / 10.0 | 182.3 / 4.6 | 171.7 | 0 |
| fs | 21.1 / 0.51 | 995.0 / 13.0 | 100.7 / 1.6 | 98.1 | 0 |

The split is the smaller of the eight bits of a read. cellrun gives the cell current alone (tt 40.2 / 0.51 uA, fs 21.6 / 0.30 uA) and the replica trip (tt 79.2 / 0.33 ps).

## Read model

model/ is a Python model of the read (model/split.py). The selected cell discharges its side of the sense line with its read current from the time the wordline turns it on until SAE, so the split is I_cell t_dev / C_sense. The development time t_dev runs from the point where the cell current reaches half its value to SAE, at the applied code, less the lag of the shared sense line behind the local bitline through the read mux. A bit is read wrong when its split falls short of the sense amplifier's offset. Split and offset are taken as normal: the split's sigma comes from the cell-current sigma and the wordline-to-SAE sigma of make mismatch, the offset sigma from the offset bench's own deck under the 30 sign-off mismatch seeds. A read fails when any of its 8 bits does, the macro when any of its 256 cells does.

The model bench (`python3 -m model.bench`, bench model) takes the model's inputs at each corner from block runs with ideal control edges (benches/model_blocks.spice: one extracted sub-block with real wordline drivers, timer and sense amplifier), and compares the model's split with the smallest of 16 bits of a short transistor read of one sub-block through the real registers, clock generator, block select and precharge (benches/model_read.spice, two reads at the production code). A fault in the control path therefore moves the transistors and leaves the model where it was. Figures of the CI run (eb4f6fa, extracted sub-block):

| corner | I_cell (uA) | C_sense (fF) | replica trip (ps) | WL to SAE (ps) | t_dev (ps) | model split (mV) | transistor split (mV) | error |
|---|---|---|---|---|---|---|---|---|
| tt | 38.3 | 157.0 | 159.2 | 788.6 | 597.8 | 145.7 | 142.6 | 2.12 % |
| ss | 31.8 | 159.4 | 218.8 | 1101.1 | 863.4 | 172.1 | 156.3 | 10.11 % |
| ff | 41.9 | 157.5 | 133.7 | 638.7 | 452.9 | 120.5 | 128.6 | 6.23 % |
| sf | 64.7 | 157.9 | 108.3 | 624.5 | 449.9 | 184.2 | 184.2 | 0.02 % |
| fs | 20.9 | 156.6 | 223.4 | 1003.8 | 788.5 | 105.4 | 101.3 | 4.13 % |

The model's worst error, 10.1 % at ss, 1.62 V, -40 C, is within the specification's 15 %. The block runs with ideal edges read 170.0 mV there against 156.3 mV through the real control path, so most of it is the control path's shorter wordline-to-SAE time and the read of all 16 bits, not the equation. The planted fault (tests/faults/precharge_late.patch: the block select's precharge-release drivers at minimum width with a 1 um channel, so the precharge overlaps the wordline) leaves the model's inputs where they were and drops the transistor read far below it, so model_split fails.

`make sweeps` runs the block runs and the offset deck at codes 0 and 7 over 1.62, 1.8 and 1.98 V and -40, 27 and 125 C at every process (build/sweeps, 45 points) and writes the model's failure probability against code, supply and temperature into doc/model_sweeps.csv and doc/model_failure.png. These figures come from the model, not from transistor runs of each point.

At the production code 1 the smallest model split over the whole range is 105.0 mV (fs, 1.62 V, 125 C) and the largest failure probability of a macro read, any of its 256 cells, is 10^-47.7 (ss, 1.62 V, 125 C, where the wordline-to-SAE sigma is largest); at code 0 it would be 10^-39.0 there. The split's spread from mismatch (1.6 to 4.6 mV) and the offset sigma (5.2 to 5.7 mV) are small against a split of 100 mV or more, so the probability lies far out in a normal tail that no sampled run reaches; what it shows is that the split, not mismatch, limits the read. The model's split at fs, 1.62 V, 125 C (105.0 mV) lies above the pattern bench's 88.1 mV at the same point, by the model's error at fs and the gap that signoff/pending lists as split_agreement.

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

The power bench (50 MHz, alternating write and read, every bit changing) reads 189.3 uW at tt with the extracted sub-block (results table). `make powerblocks` repeats it with each block class on its own supply (build/runs/pb5, extracted sub-block, code 1), against the architecture's per-block budget:

| block | current (uA) | budget (uA) |
|---|---|---|
| input registers, fifteen | 9.66 | 10 |
| clock generator | 16.64 | 14 |
| block select | 14.01 | 9 |
| SAE timer | 8.67 | 11 |
| sense amplifiers, eight | 15.24 | 16 |
| write drivers, eight | 12.96 | 17 |
| output latches with the 20 fF loads | 7.48 | 8.5 |
| sub-blocks, wordline drivers, predecoder | 11.56 + 8.56 + 0.36 = 20.48 | 14 |
| total | 105.14 uA, 189.3 uW | about 100 uA, 180 uW |

With the schematic sub-block the same breakdown gives 177.9 uW (build/runs/pb6, `signoff sim --schematic`): the drawn bitlines, wordlines and dummy wordlines add 11.4 uW, in the sub-blocks (+2.3 uA), wordline drivers (+2.2 uA) and block select (+1.0 uA). The total meets the 200 uW limit; the clock generator, the block select and the array stay above their budgets, and the 180 uW target is listed in signoff/pending. doc/design_notes.rst records the attempts.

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

The kit's transistor subcircuits carry their own model cards, so ngspice spends minutes expanding the netlist of one macro, and the expansion grows faster than the device count. Each macro bench therefore holds one macro and about 2.8 GB; a slice bench (one sub-block with the whole periphery) holds about 1.5 GB. `make test` runs `signoff run` with seven jobs (SIGNOFF_JOBS) for the macro's configuration and one beside it for the drawn sub-block's, so that seven macro runs and one slice run fit in the machine's 24 GB (about 21.4 GB at the peak).

One run of `.ci/run` on a clean clone of commit 7995e75 took 51.6 minutes of wall time and 266 CPU minutes on this 8-core machine, with one thread per ngspice run and seven runs at once; both configurations ended SIGNOFF PASS. The run of commit eb4f6fa, the same design with six runs at once, took 69.0 minutes. What takes the time is the pattern bench: each corner is one ngspice run of 1.64 us of the whole macro, the five corners fill five of the seven slots for 28 to 39 minutes, and the run at ss, 1.62 V, 125 C starts only after the locked rows' other runs, which queue on the other two slots (18 minutes), and ends last. The planted faults run after every row (6.5 minutes, of which the late-precharge fault reruns the model bench at five corners). The runs of the 7995e75 clone took these wall minutes, each on one core but the flow's two:

| bench | tt | ss | ff | sf | fs | ss 1.62 V 125 C |
|---|---|---|---|---|---|---|
| pattern (macro) | 30.4 | 31.3 | 29.2 | 39.2 | 28.2 | 26.8 |
| retention (macro, 125 C) | 2.7 | 2.5 | 1.9 | 1.5 | 1.9 | |
| power (tt), leakage (ff) (macro) | 4.8 | | 1.6 | | | |
| energy, two macro runs in one command | 6.1 | | | | | |
| model (block runs, slice read, 30 offset runs) | 2.0 | 2.1 | 2.0 | 2.2 | 2.2 | |
| clkhigh (one sub-block with the control path) | 0.8 | 0.9 | 0.9 | 0.8 | 0.9 | |
| holdwake (slice, 10 ps step) | | | | | | 9.4 |
| flow (OpenROAD, two cores), logic and reset (Icarus) | 1.6, 0.0, 0.0 | | | | | |

The drawn sub-block's configuration (DRC, LVS, extraction and the subblock bench at five corners, 19 minutes) runs beside the macro's on one core. The 30-minute aim is not met: the sf pattern run alone takes 39 minutes, and the design note on CI time gives the history. It is listed in signoff/pending.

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
| cells/ | one subcircuit per block; `rq_subblock.spice` is written by `gen_subblock.py` and `raven_quad.spice` (with the split-supply, all-blocks and one-sub-block variants in benches/) by `gen_top.py` |
| layout/ | `rq_subblock.py`, which draws the leaf cells and the sub-block, and `plot.py`, which draws the picture in doc/ |
| benches/ | plain ngspice decks, one per row of the specification, the block runs, the slice benches and the model's two decks; the stimulus files are written by `gen_pattern.py`; `logic/` holds the self-test's benches |
| trim/ | `codes.spice`, the trim code of each process, and `record.csv`, the figures of every code run; both written by `make trim` |
| model/ | the read model (`split.py`), its bench (`bench.py`), the mismatch sigmas it reads (`mismatch.py`) and the sweeps (`sweeps.py`) |
| rtl/ | the self-test controller `rq_bist.sv` and the behavioural macro `raven_quad_model.sv` of its bench |
| flow/ | `run.sh`, which takes rq_bist through the stock OpenROAD flow, with its configuration, SDC and per-corner report |
| rqmeasure/ | the Python measurements of the pattern, energy and mismatch runs, the trim bench and selection, the logic benches' runner and the flow's report parser |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | unit tests, planted faults (`faults/`), own test inputs (`cases/`) and files copied from flow runs (`fixtures/`) |
| doc/ | the datasheet, the design review, the notes on design failures, the mismatch table, the model's sweeps, the plots and their generator `plots.py`, and the layout picture |
