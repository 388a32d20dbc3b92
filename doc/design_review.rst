Design review of the architecture
=================================

The architecture was reviewed against the specification and its locked limits by hand calculation, with no circuit simulation. Each finding below names the failing case, how serious it is, the change made to the design and the run or test that now covers it. A second reading of the plan added the two cases at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Every read. A 0.42/0.25 access device reads about 100 uA, so the bitline moves 2 to 3 mV/ps and the replica path alone puts over 300 mV on the sense node at code 0.
     - serious
     - Access device lengthened (0.42/0.8 or longer) for about 40 uA, pull-up lengthened to keep the write. Sense node of 60 to 80 fF including the latch. Cell current and sense-node capacitance are taken per corner by block runs before the timer is sized.
     - cellrun, readrun and timerrun block runs (README), split_low, split_high
   * - DR2
     - Power at tt. A bias stack copying a full read cell draws about 90 uA, so the total passes 200 uW.
     - serious
     - The timer bias is a scaled cell copy (several access devices in series with one pull-down) drawing at most 10 uA at tt. Since the review of the first landed design the timer holds no bias at all: its ramp is discharged by read-cell copies during the access only (R3-1).
     - power, powerblocks (timer_ua), timerrun (i_idle_ua)
   * - DR3
     - A read with CEN rising at its hold time. A bias that follows the CEN pin starves the delay stage before SAE, and the read returns the old word. CEN falling at an ordinary setup time after a deselected cycle reads with the bias unsettled.
     - serious
     - The bias is on while the CEN pin is low or an access runs (rq_clock_generator, bias_en). CEN must fall t_wake before the edge after a deselected cycle. The starved stage is clamped while its bias is off. Since the review of the first landed design the timer holds no bias, so neither case can starve it (R3-4, R3-6).
     - pattern (read_cen_hold and read_inverse phases); holdwake, rows cen_hold_sae_shift and wake_sae_shift
   * - DR4
     - First read after wake or power-up. Inverse word 0 equals checkerboard word 31, so Q does not move and the access time becomes the read window, while a read with no SAE still scores no error.
     - serious
     - A priming read, then an order in which every timed read changes every bit of Q. A read without SAE counts 8 errors. The measurement fails outright when a timed read expects a bit that Q already holds.
     - pattern, tests/test_pattern.py
   * - DR5
     - Production trim where code 7 is the first code with 100 mV. The guard step needs code 8. The no-pass case was undefined, and a search by errors alone picks a code far below the 100 mV point.
     - serious
     - Code 6 must reach 100 mV at every process. The trim target exits non-zero and writes nothing on no pass or overflow. The self-test runs at the applied code and does not search.
     - make trim (build/trim, trim/record.csv) and tests/test_trim.py (overflow at code 7, no pass, garbled record, processes in both orders); logic_bench, where rq_bist runs at the applied code. Code 0 already gives at least 112.7 mV at every process, so the guard step never reaches code 8; that code 0 passes is listed in signoff/pending as trim_range
   * - DR6
     - ss and fs at 1.62 V with a 14 to 15 mV step. The trimmed split is about 115 mV and the -30 % spread over supply and temperature leaves 80 mV or less.
     - serious
     - Trim step of 18 to 22 mV at every process, so the trimmed split is 120 to 140 mV.
     - timerrun (step_ps against i_cell_ua), split_low and split_high at five corners
   * - DR7
     - Offset with a 0.5 um2 input pair. The kit's size factor gives 10 mV for the pair alone, and a minimum PMOS latch device adds 23 mV.
     - serious
     - Latch NMOS at least 2/0.6 and PMOS at least 1/0.5, their gate capacitance counted in the sense node.
     - sa_offset
   * - DR8
     - Slow corners at the least CLK high time. CLK falling resets SAE and the latches, so the slow read (about 3 ns) sets the high time.
     - moderate
     - The least CLK high time is the larger of the slow read to output capture and the slow write. The pattern bench runs at it.
     - pattern at ss and fs
   * - DR9
     - Corner choice. In this PDK sf is fast NMOS with slow PMOS, the reverse of the usual reading, so the write and split extremes sat at the wrong skew.
     - moderate
     - sf runs at 1.98 V and -40 C (largest split), fs at 1.62 V and 125 C (smallest split, slowest read, hardest write).
     - every row at sf and fs
   * - DR10
     - CI time. A 5 ps transient step makes the pattern bench about 12 times slower than a 50 ps step with a 250 ps largest step and KLU.
     - minor
     - Every bench gives its step and largest step, and the macro benches use KLU. The pattern bench's CPU time per corner is recorded.
     - README (run times)
   * - R2-1
     - Address aliasing. With even words 0x55 and odd words 0xAA the data depends on A[0] alone, so a block select with A[3] wired in place of A[4] (two words on one row) still reads correctly in both passes.
     - serious
     - The pattern bench adds a pass that writes a different value to every word (each odd word the complement of the even word below it) and reads all 32 back. Its errors count; it is left out of the access time. The self-test gets the same pass when it is built.
     - pattern (write_unique and read_unique phases); logic_bench, where rq_bist writes a different value to every word and a behavioural macro that ignores address bit 1 or bit 4 fails
   * - R2-2
     - Precharge recovery after a write. A write pulls a bitline to 0 V, while the checked reads near a write read the same data, so a residue left by a short CLK low time helps them. A write of 0x55 followed by a read of 0xAA from another row of the same sub-block can fail.
     - serious
     - A least CLK low time is given and the pattern bench runs at it. In each sub-block a write is followed in the next cycle by a checked read of the opposite data from another row.
     - pattern (write_before_opposite_read and opposite_read phases)

Review of the first landed design
---------------------------------

The first landed design was reviewed by reading its netlists and benches, by block runs at the crossings of the specification's ranges, by pattern runs at ss 1.62 V 125 C, ff 1.62 V 125 C and fs 1.62 V -40 C, and by decks that put the real clock generator, block select and drivers around one sub-block. Each serious finding was reproduced with the run named in the last column before the circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The sense-enable delay does not follow the cell current over temperature. At ss, 1.62 V the trim step stays near 117 ps from -40 to 125 C while the cell current falls by 42 %, so the split at code 0 falls from 110.5 to 69.7 mV (readrun on the first design, reproduced). The whole macro at ss, 1.62 V, 125 C reads below 80 mV.
     - serious
     - The ramp of the delay stage is discharged by three read-cell copies switched like a wordline, with no mirror and no bias, so its current is a cell current at every process, supply and temperature.
     - readrun swept over 1.62 to 1.98 V and -40 to 125 C at each process (make tracking, table in the README): within 0.78 to 1.20 of the 1.8 V, 27 C split, worst 22.3 % at fs, 1.62 V, 125 C, listed in signoff/pending; rows split_low_slow_hot and errors_slow_hot (pattern at ss, 1.62 V, 125 C: 94.1 mV, 0 errors, make crossings)
   * - R3-2
     - The trim codes were chosen from block runs at each corner's own supply and temperature, so ss took code 1 from -40 C where the rule at 1.8 V and 27 C gives another code.
     - serious
     - Every process's code is picked by the production rule at 1.8 V and 27 C from pattern runs of the whole circuit (pattern_code), and the code is held at every corner.
     - make trim (build/trim), which writes trim/codes.spice and trim/record.csv: code 0 passes at every process, so every process takes code 1, the same codes as the earlier hand pick from make codes CODE=0
   * - R3-3
     - With CLK held high the selected block stays without precharge, the replica line recharges and sense enable fires again; a second read of unprecharged lines follows. Reproduced with clkhigh on the first-design timer and clock generator at ff: 12 sense-enable pulses in place of 2.
     - serious
     - Sense enable is held by a latch in the timer that only the closing access window clears, and the selected block's precharge returns once its wordline has fallen on a read. No most CLK high time.
     - clkhigh at every corner, rows clock_high_errors and clock_high_sae_pulses
   * - R3-4
     - CEN rising at its 0.3 ns hold switched the timer bias off before the access had started, so sense enable came late or not at all. Reproduced with timerrun on the first-design timer at ss: with the bias enable falling 0.3 ns into the access, sense enable never fired.
     - moderate
     - The timer holds no bias, so the pin CEN after its hold time cannot reach it. The holdwake bench (one sub-block with the real control path, 10 ps largest step) compares the sense-enable delay of the CEN-hold read with an ordinary read of the same word: 5.3 ps against a step of 123.8 ps at ss, 1.62 V, 125 C (0.04 step, build/runs/hw2, extracted sub-block), and 2.0 ps against 82.8 ps at tt (hw1).
     - holdwake; row cen_hold_sae_shift (at most a quarter step at ss, 1.62 V, 125 C)
   * - R3-5
     - The dummy wordline led the read wordline by 82.6 ps at ff and 111.6 ps at tt (skew bench on the first-design block select), and readrun drove both from one ideal edge.
     - moderate
     - Each dummy block line carries seven wordline-driver inputs' worth of gate, and all eight replica cells sit on the dummy wordline, which then carries the sixteen access gates of a wordline. The read path is also simulated through the real registers, clock generator, block select and drivers (readpath, subblock).
     - skew and readpath at every corner; subblock; readspread under mismatch (make mismatch). The pattern bench's smallest split still lies 11 to 18 mV below readpath's at the crossings (make crossings), listed in signoff/pending as split_agreement. The read model takes its inputs from block runs with ideal control edges, so that a fault in the control path moves the transistors and not the model, and agrees with a read through the real registers, clock generator, block select and drivers within 0.02 to 10.1 % (model_split at five corners).
   * - R3-6
     - t_wake was judged by the bias voltage and was 5.7 ns at ss, 1.62 V, 125 C against the 5.0 ns stated. Reproduced with timerrun on the first-design timer at ss: 266 ps late with 3 ns of lead, against a quarter step of 29 ps.
     - moderate
     - No bias is left to wake. t_wake is 3.0 ns, the setup time of every other input. The first read after 20 ns of standby fires sense enable 8.7 ps after an ordinary read of the same word against a step of 123.8 ps at ss, 1.62 V, 125 C (0.07 step, holdwake, build/runs/hw2), and 3.6 ps against 82.8 ps at tt (hw1).
     - holdwake; row wake_sae_shift (at most a quarter step at ss, 1.62 V, 125 C)
   * - R3-7
     - Power at tt of 250.6 uW against 200 uW, spread over ten blocks.
     - serious
     - Per-block cuts in the registers, sense amplifiers, write drivers, block select, output latches and timer, checked by a breakdown with each block class on its own supply.
     - power (189.3 uW at tt with the extracted sub-block, powerblocks build/runs/pb5); make powerblocks, table in the README. The 180 uW design target is still missed and listed in signoff/pending.
   * - R3-8
     - About 1.2 ns of the 1.9 ns from CLK to SAE at tt passes before the wordline rises. No row fails.
     - minor
     - Recorded for later speed work.
     - access time in the README

Review of the signed-off design
-------------------------------

The design that signed off first on both configurations was reviewed by reading its netlists, benches and measurement code and by short runs of its own. No run made a row of the specification fail. The findings are about margins, a trim with nothing to do and the cost of verification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - Code 0 already gave 112.7 to 130.6 mV at 1.8 V, 27 C at every process, so the production rule picked code 1 everywhere. At tt the code-0 delay from the replica line to SAE was 511 ps, of which 286 ps of ramp before any unit and 226 ps of detector and latch-to-SAE gates.
     - serious
     - Reproduced with readrun at tt (705 ps from the wordline to SAE at code 0, 128.2 mV, build/rr0). The timer ends its ramp at a threshold inverter skewed high into a NOR latch, its detector is reset only between reads, and each cell copy's access channel is formed from the start of the window with a short switch gated by the detector, so the ramp moves 25 ps after the detector in place of 95 ps. Sense enable is gated by the access window. Design notes, "A production trim with nothing to do".
     - make trim: code 0 reads 74.6 to 87.1 mV at 1.8 V, 27 C on the whole macro and the codes are 3 at tt, ss, ff and fs and 2 at sf (trim/record.csv, build/trim)
   * - R4-2
     - At a fixed code the split fell 17 to 18 % from 27 to 125 C at every process and 22.3 % at fs, 1.62 V, 125 C.
     - moderate
     - Not met. The copies now stay nearer the read cell's drain voltage, because the ramp ends at a threshold skewed high, and the supply is followed within a few percent at a fixed temperature, but the wordline and access turn-on, detector, threshold, latch and driver still do not follow the cell current over temperature. Three attempts are recorded in the design notes; signoff/pending lists it as tracking.
     - make tracking (build/tracking), table in the README
   * - R4-3
     - The pattern bench takes its split at a sense-enable time interpolated over saved points 100 to 150 ps apart, worth about 10 mV, and its smallest split lay 11 to 18 mV below readpath's at the crossings.
     - serious
     - Reproduced by a 10 ps largest-step run of the first 18 reads of the pattern at tt compared read by read with the CI bench (rqmeasure.pattern compare): up to 108 ps and 10.7 mV. A guard capacitor on sense enable and a 100 ps largest step did not help, and a 1e-15 C charge tolerance gave 21 ps and 3.1 mV at 61 % more iterations than the CI budget carries. Eleven further solver settings on 415 ns of the pattern showed that every looser error control moves sense enable by 100 to 300 ps, and that only the charge tolerance reaches about 20 ps (4.0 mV, 70 % more CPU). The bench now runs a 1 ns largest step with looser Newton tolerances, 9.0 mV and 137 ps from the reference at 13 % less CPU. Not met, listed as split_agreement. The production codes put the smallest split of the pattern bench at 86.0 mV (fs) in the CI run of 1855f91, 91.4 mV at ss, 1.62 V, 125 C and 95.5 to 124.5 mV at the other crossings, so fs stays below the 90 mV aim (split_margin).
     - the comparisons in the design notes ("Split at sense enable taken over coarse time steps" and "CI over its CPU budget after the new timer", build/exp/solver); tests of rqmeasure.pattern compare
   * - R4-4
     - The sense lines carry MOS capacitors that bring each sense node to about 158 fF, set for the old timer's step, and developing 100 mV on it takes most of the wordline-to-SAE time.
     - moderate
     - Not met. With the new timer the unit capacitor sets the step (16.2 to 21.3 mV at 1.8 V, 27 C), but a node lightened to 140 fF put code 0 at 98 mV at sf and the step at 23.9 mV, so the node stays until the timer's fixed delay is shorter. Listed as sense_node; the access aim of 3.3 ns is listed as access_aim.
     - readrun (build/rr_main5, build/exp/rr5c); access_time at five corners
   * - R4-5
     - The offset bench held each input through 2 kohm from an ideal level and fired SAE and the mux on ideal edges.
     - minor
     - The offset bench now drives SAE from the timer's output stage and the read mux from the block select's driver through the clock generator, with seven other amplifiers on SAE, and its inputs are precharged lines discharged by cell-sized devices. The offset is read as the split at SAE's midpoint. Sigma 6.6 to 6.9 mV over the corners, mean 1.4 to 1.9 mV (make mismatch, 30 samples at each corner).
     - sa_offset (6.76 mV at tt in CI); make mismatch at every corner (doc/mismatch.csv), from which the model bench takes its offset sigma
   * - R4-6
     - .ci/run took 266 to 290 CPU minutes, which a two-core machine cannot finish in 120 minutes.
     - serious
     - Reproduced with ngspice's rusage on a whole-macro deck cut to 1 ns: 59 to 66 s of netlist expansion and 30 s of parsing a macro run, because parametrised gates kept all 37 model bins of every kit device. Fixed-size gate cells cut that to 13 and 3 s and 2.59 GB, device bypass cut device evaluation by 29 %, and the Makefile sets the runs at once from the machine's cores and free memory. With the new timer the run took 238.7 CPU minutes (00a38d1), 142 of them in the six pattern runs and 26 in the offset seeds of the two model runs. The model bench now takes its offset sigma from make mismatch, and the pattern and subblock benches thin their points between accesses (design notes).
     - .ci/run on clean clones: 208.4 CPU minutes (1855f91) and 183.8 (ed921d5) with the same benches, README run-time table; listed as ci_time, because the machine's speed alone moves it across 200
   * - R4-7
     - At ff, 1.98 V, -40 C the write flag's register settled 146 ps after CLK against the delayed clock at 219 ps, and no bench kept these margins.
     - moderate
     - A race bench (benches/race.sp) of the real registers, clock generator, predecoder, block select, wordline drivers, timer, write drivers and sense amplifiers, driven through 50 ohm, prints each register's settling margin against the edge that takes it and the largest glitch on every line that must stay low. It reproduces the review's figures (142, 219.5 and 128 ps at ff, 1.98 V, -40 C).
     - rows race_margin (every corner) and race_margin_fast_cold (ff, 1.98 V, -40 C), at least 60 ps
   * - R4-8
     - No document said that the macro has no feedback amplifier and no self-biased block.
     - minor
     - The README and the datasheet say so and why.
     - README "Stability and start-up"

Review of the window-gated timer
--------------------------------

The design as landed with the window-gated timer was reviewed with its stages probed, the register race bench with the wordline and precharge probed, whole-macro runs at a finer charge tolerance and a clean-clone CI run. No row of the specification failed. The fixes below were each preceded by a run that reproduces the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5-1
     - The replica path did not follow the cell: at tt, 1.8 V, code 0 the cell current fell 39 % from -40 to 125 C while the wordline-to-SAE time rose 9 %, so the split fell from 103.4 to 64.8 mV.
     - serious
     - Reproduced with the stage bench on the timer before the change (build/stages_before in a working copy of 9bb02d8: 103.4, 87.0 and 64.8 mV). The ramp is discharged by eight cell copies behind four cascode switches whose common node is held at the supply until a detector fires, each replica line has its own detector, and the copies let go at SAE. At tt, 1.8 V, code 0 the split is now 109.3, 95.3 and 80.2 mV (build/stages). The replica line and the detector still do not follow the cell, and the stage voltages still move with temperature; the design notes give both stage tables.
     - make tracking: within 16.5 to 18.1 % at code 0 and 16.6 to 19.1 % at the production code at every process (build/tracking); make stages; make trim
   * - R5-2
     - The selected block's precharge returned 316 (tt) and 390 ps (ss) before its wordline was below 0.4 V, and the write mux let go before the wordline was half down.
     - serious
     - Reproduced with the overlap bench on the clock generator before the change (-286.5 ps at tt, -361.9 ps at ss, build/r52/before). The clock generator holds a copy of one row's block line and wordline driver with a quarter of a wordline's access gates; the precharge returns once the copy is down and, on a write, the write enable has fallen, and the write enable is held until the copy is down.
     - rows precharge_after_wordline and write_mux_after_wordline (overlap bench, at least 0 ps at every corner); make crossings runs the bench at the four crossings
   * - R5-3
     - Power at tt was 196.0 uW against 200 uW, with the clock generator, block select and timer above their budgets.
     - serious
     - Not met. The timer's output stage is now a NAND into one inverter, and the overlap of R5-2 is gone (the sub-blocks draw 2.7 uA less), but the wordline copy adds 2.8 uA to the clock generator and the timer's hold stack draws a crowbar current until a detector fires (about 100 fC a read). Four attempts are recorded in the design notes, the best 198.9 uW (CI run of 4145f82); listed as power_budget.
     - power row; make powerblocks with the charge of the clock generator and block select by node (build/powerblocks)
   * - R5-4
     - The pattern bench's smallest split at fs lay about 10 mV below a run at a 1e-15 C charge tolerance, inside the margin to 80 mV.
     - moderate
     - The pattern bench at a 1e-15 C charge tolerance (bench pattern_fine, make agreement) is set read by read beside the CI run: at fs, 1.62 V, 125 C the CI run's smallest split is 112.8 mV against 113.6 mV, a read's split differs by -9.7 to +4.3 mV and SAE is 79 to 195 ps later; at tt +2.5 mV, -7.4 to +8.6 mV and 46 to 114 ps. The README gives both beside the CI figures. With the new timer the smallest CI split is 112.8 mV (fs) over the five corners and 102.6 mV at ss, 1.62 V, 125 C, the largest 192.7 mV (sf), make mismatch gives at least 128.2 mV in 30 samples at every corner, and every crossing reads at least 102.0 mV (make crossings). split_agreement stays pending, because a read's difference exceeds 5 mV.
     - make agreement (pattern_fine at tt and fs) beside the CI run, README; make crossings; make mismatch
   * - R5-5
     - .ci/run took 182.7 CPU minutes against 200, with little room for the new benches.
     - moderate
     - The new benches (overlap, 1.6 minutes) were kept short, and the pattern runs took 114 minutes in place of 139.5. A clean clone of 4145f82 with an empty HOME ran .ci/run to exit 0 in 164.4 CPU minutes (58.8 minutes, with other runs of the project sharing the machine at a lower priority), both configurations SIGNOFF PASS. ci_time stays pending against the project's 150 aim.
     - the README's run-time table, from a clean-clone run

Finding after sign-off
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-1
     - CLK held high after a read, ff, 1.98 V, 125 C: the floating ramp leaks up, SAE and the wordline fire again. Q holds.
     - moderate
     - Circuit unchanged. Datasheet and README state it.
     - clkhigh, 1 us only
