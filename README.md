# Raven-Quad

Raven-Quad is a synchronous single-port SRAM hard macro of 32 words by 8 bits on SKY130, for handheld processor chips. It is built by array partitioning: the 256 cells form four 8x8 sub-blocks, each row one word and each sub-block with its own local bitlines, precharge and replica column. Two address bits select the sub-block and three its row, so an access moves one wordline of eight cells and the eight bitline pairs of one sub-block. Sense enable is self-timed from a replica bitline in each sub-block, followed by a current-starved delay stage with a 3-bit binary-weighted trim on pins. The whole macro is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, with the kit's models under `$PDK_ROOT`.

## Block diagram

```
          A[4:3]      A[2:0]        CLK CEN WEN           TRIM[2:0]
            |           |                |                    |
      +-----v----+ +----v------+  +------v-------+    +-------v--------+
      | block    | | row       |  | input regs,  |    | SAE timer:     |
      | select   | | predecoder|  | clock        |    | detector, trim |
      +----+-----+ +----+------+  | generator    |    | stage, bias    |
           |            |         +--+--------+--+    +--^---------+---+
           v            v            | PCH    | WL_EN    | RBL0..3 | SAE
   +---------------------------------+--------+--+       |         |
   | 32 wordline drivers + 4 dummy wordline drivers|     |         |
   +----+-----------+-----------+-----------+------+     |         |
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

Every figure below is from the transistor schematic (no layout is drawn yet) and names the run that made it. The limits are the specification's.

The table comes from `signoff run signoff/raven_quad.toml` inside `.ci/run` on a clean clone of commit f4d95ef, at the five corners of the locked limits (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C, sf 1.98 V -40 C, fs 1.62 V 125 C) with the trim codes of trim/codes.spice. "Worst" is the worst corner.

| row | limit | tt | ss | ff | sf | fs | worst | status |
|---|---|---|---|---|---|---|---|---|
| errors, all 256 bits, three patterns (pattern) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access time, CLK to Q, 20 fF (pattern) | at most 6 ns | 2.45 | 3.53 | 1.96 | 1.90 | 3.70 | 3.70 ns | met |
| split at sense enable, smallest (pattern) | at least 80 mV | 115.6 | 101.3 | 123.1 | 100.1 | 115.8 | 100.1 mV | met |
| split at sense enable, largest (pattern) | at most 300 mV | 139.5 | 156.6 | 131.9 | 120.4 | 179.1 | 179.1 mV | met |
| read SNM at 1.62 V, -40 and 125 C (snm) | at least 130 mV | 467.5 | 480.8 | 451.7 | 419.4 | 505.3 | 419.4 mV | met |
| sense-amplifier offset sigma, 30 seeds (offset) | at most 12 mV | 3.72 | | | | | 3.72 mV | met |
| power, 50 MHz, alternating write and read (power) | at most 200 uW | 250.6 | | | | | 250.6 uW | open |
| standby leakage, 1.98 V, 125 C (leakage) | at most 25 uA | | | 1.35 | | | 1.35 uA | met |
| read energy against all sub-blocks enabled, stretch (energy) | at most 65 % | 68.6 | | | | | 68.6 % | missed |
| retention at 1.2 V, 125 C, stretch (retention) | 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model split against transistors (model) | at most 15 % | | | | | | | not built |
| self-test bench, reset test and flow (logic, reset, flow) | | | | | | | | not built |

The pattern bench writes and reads the checkerboard (even words 0x55, odd words 0xAA), its inverse, and a pass with a different value in every word, and it checks a read of opposite data right after a write in each sub-block. A read takes 6.09 pJ, against 8.88 pJ for the same macro with every sub-block enabled (energy at tt). Open rows and parts not yet built are listed in signoff/pending with their reasons, and doc/design_notes.rst records the attempts on power.

## Interface timing

The pattern bench runs every access at the least times below, with inputs driven through 50 ohm with 50 ps edges and 20 fF on each output. They hold at the five corners of the results table.

| parameter | value | reason |
|---|---|---|
| CLK high, least | 5.0 ns | slowest read, CLK rise to the output latch closed (3.7 ns at fs), with margin |
| CLK low, least | 3.0 ns | bitline and sense-line precharge after a write, ahead of an opposite read |
| input setup to CLK rise | 3.0 ns | inputs change at the falling edge in the bench |
| input hold after CLK rise | 0.3 ns | CEN rises at this time after the read of word 31 |
| t_wake, CEN fall to CLK rise after a deselected cycle | 5.0 ns | the timer bias settles within 2 % in 4.6 ns at fs (timerrun) |

## Block runs

The read path was sized from block runs at each corner before the timer was fixed. The figures come from `make blockruns` on the schematic: cellrun (cell current, local bitline capacitance, replica trip), readrun (one sub-block, two sense amplifiers and the timer through real wordline drivers, codes 0 to 7) and timerrun (the timer alone). The sense-node capacitance is the cell current divided by the bitline slope.

| corner | cell current (uA) | local bitline (fF) | replica trip (ps) | sense node (fF) | slope (mV/ps) | step (ps) | step (mV) | WL to SAE, code 0 (ps) | split, code 0 (mV) | split, code 6 (mV) | timer bias (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40.1 | 6.7 | 94 | 158 | 0.253 | 89 | 22.5 | 513 | 90 | 225 | 9.3 |
| ss | 33.3 | 7.1 | 100 | 170 | 0.195 | 113 | 20.6 | 746 | 111 | 247 | 6.6 |
| ff | 43.8 | 6.4 | 92 | 159 | 0.275 | 69 | 18.8 | 407 | 74 | 187 | 11.5 |
| sf | 69.1 | 6.2 | 65 | 162 | 0.427 | 56 | 23.6 | 388 | 108 | 250 | 14.0 |
| fs | 21.5 | 7.3 | 148 | 157 | 0.137 | 143 | 19.5 | 723 | 73 | 190 | 5.5 |

Code 0 must stay below 100 mV and code 6 reach 100 mV at every process, and a trim step should be 18 to 22 mV. Code 6 reaches 187 mV or more everywhere. Code 0 is above 100 mV at ss and sf (at their -40 C corners), and the step is 18.8 mV at ff and 23.6 mV at sf, so the trim range is still open. trim/codes.spice holds chosen codes (tt 2, ss 1, ff 3, sf 1, fs 3), picked by the rule of the production trim from these runs, until the trim target is built.

## Run time

The kit's transistor subcircuits carry their own model cards, so ngspice spends about 3.5 minutes expanding the netlist of one macro, and the expansion grows faster than the device count. Each macro bench therefore holds one macro, and the energy comparison runs its two designs in two ngspice runs.

One run of `.ci/run` on a clean clone of commit f4d95ef on this 8-core machine took 34 minutes of wall time (170 CPU minutes), with one thread per ngspice run. The pattern bench took these times on one core each, the longest runs of the whole set:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pattern bench, CPU minutes | 25.7 | 26.2 | 25.0 | 34.0 | 24.0 |

The other macro benches took 4 to 5 minutes each (power, leakage, energy, and retention at each corner).

## Set-up

The project needs ngspice, the sky130A kit under `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is on the pending list `signoff/pending`, which `make test` prints.

Run the main job, the pattern bench at the typical corner:

    make pattern

Run the tests (the measurement unit tests, the check that generated netlists are current, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs the system and Python packages that these commands use and then calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit per block; `rq_subblock.spice` is written by `gen_subblock.py` and `raven_quad.spice` by `gen_top.py` |
| benches/ | plain ngspice decks, one per row of the specification, and the block runs; the stimulus files are written by `gen_pattern.py` |
| trim/ | `codes.spice`, the trim code of each process |
| rqmeasure/ | the Python measurement of the pattern bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, own test inputs (`cases/`) and planted faults (`faults/`) |
| doc/ | the design review and the notes on design failures |
