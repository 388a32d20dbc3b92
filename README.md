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

RESULTS_TABLE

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
