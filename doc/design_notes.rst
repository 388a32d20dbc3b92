Design failures and their fixes
===============================

Each note gives what was seen, its cause and the change made. The runs named are schematic runs at the corner given, unless a note says that the sub-block was extracted.

Slow sense-enable edge inflated the split
-----------------------------------------

In the first macro run at tt the split at sense enable was 170 to 210 mV at code 3, against about 140 mV expected from the read-path block run. Sense enable took 250 ps from 10 % to 90 %, because a single inverter after the starved stage drove the tails of all eight amplifiers. The latch began to amplify well before the 50 % point at which the split is taken. The timer now ends in three inverters of rising size (0.84/1.68, 2.1/4.2, 6.3/16.8 um), which gives an edge of about 80 to 130 ps over the corners (readrun, sae_rise_ps).

Dummy wordline later than the read wordline
-------------------------------------------

The dummy wordline was enabled from a separately gated read enable, two stages behind the block line, so the replica bitline started late. Together with the slow edge above it explains the gap between the first macro run and the block run; the two causes were not measured apart. The block select now gates the dummy wordline with one three-input NAND of the block, the wordline enable and the read flag, so it has as many stages as the block line and rises with the read wordline.

Split far above the window with a 70 fF sense node
--------------------------------------------------

With the sense node near 70 fF the bitline moved 0.54 mV/ps at tt, and the replica, detector, starved stage and sense-enable buffer took about 400 ps even at code 0. Code 0 gave 150 mV (readrun at tt), so no code met the 100 mV rule of the trim. The replica path could not be made short enough while keeping a sharp sense-enable edge, so the sense node was raised to about 160 fF by the MOS capacitor on each sense line (3/4.6 um), and the trim unit capacitor grew to 0.84/1.6 um to keep the step near 20 mV. The slope is now 0.25 mV/ps at tt.

Sense-line capacitor on the latch nodes cost power
--------------------------------------------------

The first sense amplifier used the sense lines as its latch nodes, so each read swung the 160 fF sense line of every bit rail to rail. The power bench read 303 uW at tt against the 200 uW limit. The amplifier now passes the sense lines into a small latch through two PMOS isolation devices that turn off with sense enable. Only the split moves on the sense lines, and the latch resolves its own nodes of about 30 fF.

Standby leakage of minimum-length PMOS
--------------------------------------

The leakage bench read 51.8 uA at ff, 1.98 V, 125 C against the 25 uA limit. A separate run of single devices at that corner showed 0.22 uA per um of width for a 0.15 um PMOS, 8 nA for 0.18 um and 0.03 nA for 0.25 um, against 0.2 nA for a 0.15 um NMOS. The off PMOS of the wordline drivers, registers and sense-enable driver carried most of it. Every logic PMOS is now at least 0.18 um long. The idle write mux also held the full supply across its drain and source, because one of the write lines sat low, so the write driver now keeps both lines high outside a write.

The planned bitcell fault did not fail the noise margin
-------------------------------------------------------

The plan's planted fault, a pull-down sized like the access device (0.42/1.3 um), still gave 182 mV of read noise margin at the worst corner, because the long access device keeps the cell ratio near one. The planted fault is instead the two sizes entered on the wrong lines (pull-down 0.42/1.3, access 0.84/0.15), which gives 0 mV at tt (snm).

Implant checkerboard in the tap rows
------------------------------------

The first sub-block layout gave 108 nsdm and 72 psdm spacing and overlap errors in the kit's KLayout deck (nsdm.1, nsdm.2, psdm.1, psdm.2). The tap rows swapped the implant of whole regions, so n and p implant areas met only at their corners. Only an island around each tap now takes the opposite implant.

Latch-up spacing of the write mux
---------------------------------

Magic's full rules reported 18 LU.2 errors on the write-mux NMOS. The mux n-well runs across the whole width of the sub-block, and Magic grows the reach of a tap in steps that do not cross n-well, so the substrate taps above the mux never reached the devices below it. A second substrate-tap row is placed under the write mux and tied to the vss strap on metal 2 at each column edge.

Implant step at the array ends
------------------------------

Two psdm.2 errors remained at the ends of the mux, where the tap island stood 0.33 um past the mux psdm band and left a narrow step. The band is extended by the island width at both ends, and the layout is clean in both decks (0 errors).

Sense-enable delay that did not follow the cell
-----------------------------------------------

At ss and 1.62 V the first timer gave a trim step of 113 to 119 ps at -40, 27 and 125 C while the cell current fell by 42 %, so the split at code 0 fell from 110.5 to 69.7 mV (readrun, first design). Its charging current came from a 20:1 mirror of a 4 uA bias, and a mirror fed that weakly cannot settle within the ramp once its drain node is switched. A mirror flowing continuously would have cost more than the timer's whole power budget. The ramp is now discharged by three copies of a read cell (0.42/1.3 access over a 0.84/0.15 pull-down) whose access gates are switched like a wordline, so the ramp current is a cell current at every process, supply and temperature, and nothing is biased between accesses. At code 0 the split now stays within 0.78 to 1.20 of its 1.8 V, 27 C value at every process (make tracking: readrun swept over 1.62 to 1.98 V and -40 to 125 C, extracted sub-block); the worst, 22.3 % low at fs, 1.62 V, 125 C, is just outside the 20 % aim.

Trim capacitor wired with drain and gate swapped
------------------------------------------------

The first PMOS trim capacitors had drain and gate exchanged, so the ramp sat at 0.89 V and sense enable never fired (readrun at tt, failed measures). The port order was corrected.

Floating trim plates
--------------------

With the trim units switched on their ground side, the floating plate of an off unit was pulled below ground by the falling ramp, forward-biased its switch and added every unit to the ramp (code 0 took 1174 to 1413 ps and gave 257 to 317 mV). The switches moved to the ramp side, which gave 796 ps and 162 mV at code 0.

PMOS-only trim switches
-----------------------

PMOS switches cut off once the ramp fell below a PMOS threshold, so the steps were uneven (49 to 74 ps, timerrun at tt). Transmission gates made them even (89 to 102 ps), and the unit was resized to 1.62/0.5 um for about 20 mV a step.

Hold latch that would not clear
-------------------------------

With the replica line still low after the access window closed, the cell copies held the ramp down against its precharge and sense enable stayed high (timerrun, delay_off failed). The copies' pull-downs are now gated by the access window and the latch, so they conduct only until sense enable fires.

Slow reset of the ramp
----------------------

A 0.42 um ramp precharge made sense enable fall 1347 ps after the window closed at tt and 2407 ps at ss. The precharge device is 1.26 um wide (744 and 1230 ps), which costs under 3 mV of split at code 0.

Sense enable firing twice with the clock held high
--------------------------------------------------

With CLK held high for 1 us at ff the first timer fired sense enable 12 times in place of twice (clkhigh with the first-design timer and clock generator). The selected block stayed without precharge for the whole access, its replica line recharged through the off precharge device and the detector tripped again. Sense enable is now held by a latch inside the timer that only the closing access window clears, and the clock generator returns the selected block's precharge two stages after the wordline enable falls on a read. clkhigh now gives 0 errors and one sense enable a read at every corner.

Register keepers without a clock
--------------------------------

A register with unclocked keepers, tried to save clock charge, could not flip its slave against the keeper (Q stuck, 638 fC a cycle). Wider keepers passed at tt but left the master node at 0.56 V at ss (3 errors, dffrun). The register keeps clocked feedback in both latches and drives it from a single local inverter and the pin clock, for 4.4 fC a cycle against 13.1 fC before.

Sense-amplifier precharge fighting the held sense enable
--------------------------------------------------------

Once sense enable was held by the timer's latch, it stayed high about 1.5 ns after the sense-line precharge returned, and the latch and tail precharge devices fought the set latch (1.6 mA peak, sense amplifiers 40.4 uA in the power breakdown). Those three devices were removed and the latch now precharges through its isolation devices, which brought the sense amplifiers to 15.9 uA.

Wordline driver made smaller
----------------------------

A 0.84/1.68 wordline inverter saved 0.4 uA, but the read wordline then rose later than the dummy wordline and the smallest split of the sub-block bench at tt fell from 153 to 142 mV. The driver was kept at 1.26/2.52.

Dummy wordline ahead of the read wordline
-----------------------------------------

The dummy block line drove one wordline-driver input against eight on a block line, so the dummy wordline rose 82.6 ps before the read wordline at ff and 111.6 ps at tt (skew bench, first design). Seven driver inputs' worth of gate now load each dummy block line, and every replica cell of the column is placed on the dummy wordline, which gives it the sixteen access gates of a wordline. The dummy wordline now trails the read wordline by 17 to 25 ps over the corners (skew, extracted sub-block).

Sense-enable shift of the CEN-hold read read from too coarse a step
-------------------------------------------------------------------

The whole-macro runs at 1.8 V, 27 C (make codes CODE=0, build/codes/code0, extracted sub-block) gave the CEN-hold read a sense enable 45.5 ps earlier than a checkerboard read of the same word at tt and 45.9 ps earlier at ss, against a quarter step of about 20 ps, and ordinary reads spread over 68 ps at tt and 126 ps at ss. The pattern bench takes steps of up to 250 ps, and its saved points lie 100 to 150 ps apart across the sense-enable edge, so the 50 % point is interpolated over a span larger than the shift. The holdwake bench repeats both reads on one sub-block with the real control path and a 10 ps largest step: the CEN-hold read is 2.0 ps and the first read after standby 3.6 ps from an ordinary read at tt (step 82.8 ps, build/runs/hw1), and 5.3 and 8.7 ps at ss, 1.62 V, 125 C (step 123.8 ps, build/runs/hw2). The circuit was not changed. holdwake carries the rows at the slowest crossing, and the pattern bench's two shift figures are only a coarse check.

Power above the limit
---------------------

The power bench at tt read above the 200 uW limit in the first design. The attempts, each a run of the power bench (or its per-block breakdown) at tt:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - power
   * - 1
     - sense lines as the latch nodes
     - 303 uW, schematic
   * - 2
     - isolated latch, logic PMOS at least 0.18 um long
     - 257 uW, schematic
   * - 3
     - write-driver pull-ups narrowed to 1.26 um
     - 251 uW, schematic
   * - 4, not adopted
     - on top of 3, latch NMOS 2.5/0.6, latch PMOS 1.2/0.5 and tail 2.5 um
     - 240 uW, schematic
   * - 5
     - timer without bias, one local clock phase in the registers, half-size sense latch, single-device write pull-down, block select with one decode stage, lighter output driver
     - 178.5 uW, schematic (powerblocks); 190.3 uW with the extracted sub-block

Hold benches shortened for CI time
----------------------------------

With six macro runs at once (the most that fit in 24 GB), the five corner pattern runs hold five slots for about 35 minutes, and the power, leakage, energy and five retention runs queued on the sixth took 33 minutes before the pattern run at ss, 1.62 V, 125 C could start, so ``.ci/run`` took 63.8 minutes (clean clone of 153f61a). The leakage and retention benches wrote the checkerboard through the interface, 32 cycles before the hold. They now start with the checkerboard in every cell from initial conditions (hold_ic.spice, written by gen_pattern.py) and write word 31 once, which leaves the registers and drivers as a full pass does; each run now simulates 86 ns in place of 330 ns. Retention still gives 0 errors (tt and fs at 125 C, build/runs/rt1). Leakage at ff, 1.98 V, 125 C reads 1.33 uA in place of 1.54 uA (build/runs/lk1): the nodes that no access touched start from the operating point in place of the transient of 32 writes. The configurations also run side by side, and the rows of the slowest crossing come first among the project's own rows.

The first read model overstated the split by 38 %
-------------------------------------------------

The first model took the cell current with its bitline held at the supply and the development time from the wordline's 50 % point to SAE. At tt it gave 197.4 mV against 142.6 mV from the transistor read (model bench, build/runs/model, extracted sub-block, code 1), 38.4 % high. The access device barely conducts at half the wordline swing, and the shared sense line follows the bitline through the read mux. The development time now starts where the cell current reaches half its value and loses the sense line's lag, the intercept of its ramp under a test current (86 ps at tt). That gave 149.5 mV (4.8 %), but 14.8 % at ss, 1.62 V, -40 C (179.5 against 156.3 mV). The reference cell's bitline now follows the discharging bitline of the read, and its current is taken halfway through the development, so the current falls with the bitline as the read cell's does. The model then lies within 0.02 to 10.1 % of the transistors at the five corners (CI run, worst ss: 172.1 against 156.3 mV).

The model's transistor read ended before the second read at ss
--------------------------------------------------------------

At ss, 1.62 V, -40 C the model bench stopped with a failed measurement, because its transient ended 3 ns after the second read's clock edge, before sense enable. The bench reported the error from ngspice and gave no figure. The transient now runs to the end of the stimulus (45 ns).

The trim selection read the wrong log
-------------------------------------

The first ``make trim`` ran the five processes and then wrote nothing, because the selection looked for each run's output in run.log, while signoff keeps a command bench's output in command.log. It stopped as it should on a missing record. The selection now reads command.log, with a unit test, and was run again on the same five runs (build/trim).

The late-precharge fault that the replica cancels
-------------------------------------------------

Precharge-release drivers at minimum widths with the usual channel moved the transistor read by 3 % at tt (142.6 to 138.4 mV, build/runs/fault), because the replica bitline is held by the same late precharge and delays SAE by about as much. Only a release slow enough to overlap the wordline by a large part of its rise, minimum widths with a 1 um channel, drops the split to 49.6 mV at tt (build/runs/fault) while the model's inputs stay where they were; that is the planted fault.

A seventh sign-off job for the model, logic and flow rows
---------------------------------------------------------

With the model, logic and flow rows added, ``.ci/run`` on a clean clone of eb4f6fa took 69.0 minutes with six macro runs at once. The model's five runs (about 2.5 minutes each) sit among the locked rows ahead of the project's crossing rows, so the pattern run at ss, 1.62 V, 125 C started 35 minutes in, and the faults ran for 5 minutes after it. Seven macro runs at once with the drawn sub-block's slice beside them peak at 21.2 GB (seen during the run), against the 23.2 GB at which the kernel ended an ngspice run in an earlier session. With seven jobs the crossing's run started 18 minutes in and ``.ci/run`` took 51.6 minutes (clean clone of 7995e75). Running the offset deck's 30 seeds in one ngspice process, to shorten the model bench, was tried and dropped: ``setseed`` with ``reset`` draws the same mismatch again (build/runs/offone).

A production trim with nothing to do
------------------------------------

Code 0 read 112.7 to 130.6 mV at 1.8 V, 27 C at every process on the whole macro, so the rule picked code 1 everywhere and no process could be trimmed down. readrun at tt (build/rr0, extracted sub-block, timer schematic) gave 705 ps from the wordline to SAE at code 0, 128.2 mV, and a step of 80 ps or 19.3 mV. The timer's own stages (timer alone, replica line driven by a 150 ps edge) took 87 ps in the detector, 286 ps of ramp before any unit was switched in and 139 ps from the latch to SAE. The attempts, each a readrun at 1.8 V, 27 C with the extracted sub-block:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - WL to SAE, code 0, tt
     - split, code 0
   * - 1
     - the skewed latch NAND replaced by a small threshold inverter skewed high (0.42/3.36 um) into a NOR latch and one output inverter, ramp precharge 0.84 um
     - 603 to 625 ps
     - 103 to 109 mV at tt
   * - 2
     - on top of 1, the detector's series pull-down stack replaced by a reset device that holds it low only between reads
     - 594 ps
     - 101.0 mV at tt
   * - 3
     - on top of 2, each cell copy's access and pull-down held on through the window and a short switch (0.84/0.15 um) between the ramp and the access device, gated by the detector, so the long access channel is formed before the detector fires; ramp precharge back to 1.26 um for the reset
     - 519.5 ps
     - 77.5 to 88.2 mV over the five processes

The stage times of attempt 2 in readrun showed where the code-0 time went: the replica line reached 0.5 V 214 ps after the wordline, the detector 0.9 V 40 ps later, and the ramp began to move only 95 ps after that, because the access device of each copy had to form its channel from an off state. With attempt 3 the ramp moves 25 ps after the detector. At 1.8 V, 27 C the steps are now 16.3 (ss) to 21.3 mV (sf) with a 1.68/0.5 um unit, code 0 reads 77.5 to 88.2 mV and code 6 174.6 to 215.5 mV (build/rr_main5).

A lighter sense node was tried with the new timer: the sense-line capacitor 3/4.2 um in place of 3/5.0 um took the node from 158.7 to 139.9 fF at tt, but code 0 then read 98.0 mV at sf and the step 23.9 mV, outside the 15 to 22 mV window (build/exp/rr5c). The node was kept at 3/5.0 um, because the untracked part of the delay (wordline and access turn-on, detector, threshold, latch and driver) still sets code 0.

At a fixed code the split still falls with temperature (make tracking). From -40 to 125 C at 1.8 V and tt the cell current falls from 49.9 to 29.6 uA, the ramp's own fall follows it, but the wordline-to-SAE time at code 0 only rises from 479 to 540 ps (build/exp/trk1, before the precharge was widened back). A threshold inverter skewed low (1.26/0.84 um), whose switch point falls when hot, gave 20.5 % in place of 21.4 % at tt, with code 0 at 100.4 mV, and was not kept. With the ramp precharge back at 1.26 um and sense enable gated by the window (the note below), make tracking gives 24.4 to 25.9 % at code 0 and 17.6 to 20.2 % at code 6 (build/tracking, build/tracking_fs), so the best figure recorded at code 0 is the 20.5 % of the attempt not kept.

Netlist expansion of parametrised gates
---------------------------------------

A whole-macro run spent 59 to 66 s expanding its netlist and 30 s parsing it, and held 2.79 GB (leakage deck cut to 1 ns, one thread, build/literal_helper/leak). The kit's nfet_01v8 and pfet_01v8 carry 37 binned model cards each, and ngspice drops the bins an instance does not use only when the w and l of the kit device's line are numbers. The gate cells took wn, wp and l as parameters, so every gate kept all 37 bins: 1200 parametrised inverters took 135 s and 2.5 GB to expand, the same inverters with numbers 7 s and 1.95 GB. Every gate cell now holds fixed sizes, one cell per size (rq_inv_x2, rq_nand2_min and the others in cells/), and sizes used once are written as plain transistors in their block. The macro is the same device for device. The same deck now takes 12.9 s to expand and 2.9 s to parse, and holds 2.59 GB.

Device bypass in every simulation
---------------------------------

On a 300 ns cut of the pattern deck at tt the transient took 3324 time points and 16,670 Newton iterations, and the device evaluation took 166 of its 225 s. ngspice's bypass option, which skips a device whose terminal voltages have not moved beyond the tolerances since the last iteration, left the time points and iterations where they were (3306 and 16,590) and cut the device evaluation to 118 s, the transient to 174 s; three quarters of the macro's devices sit in the idle sub-blocks. The whole pattern bench at tt read the same figures with and without it: 0 errors, 2.659 ns, 132.12 and 132.16 mV smallest split, 154.32 and 154.16 mV largest (build/base_pattern and build/exp/pat_bypass, extracted sub-block, first timer). Both configurations now set bypass=1 with num_threads=1.

Split at sense enable taken over coarse time steps
--------------------------------------------------

The pattern bench runs .tran with a 250 ps largest step, and its saved points lie 100 to 160 ps apart across the sense-enable edge, so the sense-enable time is interpolated over an edge that the solver never resolved. The solver's error control does not see the edge: the kit devices' charges are below ngspice's charge tolerance (chgtol, 1e-14 C by default), so only the largest step and the breakpoints set the step there. A reference run of the first 420 ns of the pattern (32 writes, the priming read and 17 timed reads) with a 10 ps largest step was compared read by read with shorter runs of the same deck (rqmeasure.pattern compare, tt, code 3, extracted sub-block, build/exp/acc, acc2 and acc5):

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - largest sense-enable difference
     - largest split difference
   * - 10 ps largest step (reference)
     - 138,001
     -
     -
   * - 250 ps largest step, as in CI
     - 27,436
     - 108 ps
     - 10.7 mV
   * - 1. a 10 pF capacitor on a copy of SAE, so that the error control follows its edge
     - 27,436
     - 108 ps (steps across the edge still 38 to 177 ps)
     - 10.7 mV
   * - 2. 100 ps largest step
     - 27,058
     - 103 ps
     - 8.3 mV
   * - 3a. charge tolerance 3e-15 C
     - 34,220
     - 55 ps
     - 5.3 mV
   * - 3b. charge tolerance 1e-15 C
     - 44,056
     - 21 ps
     - 3.1 mV

Only a charge tolerance near 1e-15 C comes close to 10 ps and 3 mV, and it costs 61 % more iterations, which six pattern runs a CI run cannot carry within 200 CPU minutes. The CI bench keeps the default charge tolerance, and its split figures carry an error of up to about 11 mV at tt; this is listed in signoff/pending as split_agreement. The note on the CI's CPU budget below compares more settings.

Sense enable held past the access window
----------------------------------------

With the first version of the new timer the model bench failed at ss, 1.62 V, -40 C: the transistor read gave 118.0 mV against 179.9 mV from the block runs (52 %, build/chk_model). Its first read split 171.9 mV and its second, of the opposite data, 118.0 mV at the same wordline-to-SAE time. The low sense line of the first read had recovered to 1.615 V when sense enable fell, 1.5 ns after the window closed, because SAE then waited for the ramp to climb back past the high threshold. The latch's low node, released onto the sense line at that moment, pulled it to 1.521 V, and it reached only 1.578 V before the next read began. The output stage is now a NOR of fire_b and the closed window (rd_acc_b), so sense enable falls as the window closes, and rd_acc_b is driven by a 0.84/1.68 um inverter. The second read then splits 167.7 to 169.3 mV against 172.6 to 173.7 mV for the first (slice read alone at ss, build/exp2/V4), and sense enable falls 540 to 715 ps after the window at 1.8 V, 27 C in place of 1.0 to 1.5 ns (timerrun, code 7). A wider sense-line precharge (2.52 um) alone brought the second read to 149.1 mV (build/exp2/V1) and was not kept. The series device slows the sense-enable edge, which moved code 0 up by about 6 mV (readrun), so make trim was run again.

CI over its CPU budget after the new timer
------------------------------------------

``.ci/run`` on a clean clone of 00a38d1 ended SIGNOFF PASS on both configurations but took 238.7 CPU minutes (235.2 user, 3.6 system, from the shell's ``times``) in 54 minutes on this eight-core machine, against 200. The run folders give the split: the six pattern runs took 142 minutes of ngspice (about 23.7 each), the model bench 17 minutes and the same bench again under the late-precharge fault 17, the subblock bench 17, and every other bench 2 to 8. Of each model run, 157 of 203 s at tt went to the 30 mismatch seeds of the offset deck.

A 330 ns cut of the pattern deck at tt with signoff's start-up file spent 11 s expanding its netlist and 273 s in the transient (18,929 Newton iterations over 3714 time points, of which 551 were rejected; device evaluation 182 s, factorisation 51 s), and it took the same with two runs at once as with six, so the time is the solver's and not the machine's. Raising itl4 changed nothing, so the rejected points are the error control's and not failed Newton steps.

The solver settings were then compared on the first 415 ns of the pattern (32 writes, the priming read and 17 timed reads) against the same deck with a 10 ps largest step, read by read (rqmeasure.pattern compare, tt, code 3, extracted sub-block, CI deck of 00a38d1, build/exp/solver):

.. list-table::
   :header-rows: 1

   * - settings
     - Newton iterations
     - CPU (s)
     - largest sense-enable difference
     - largest split difference
   * - 10 ps largest step (reference)
     -
     - 2110
     -
     -
   * - 250 ps largest step, as in CI
     - 25,475
     - 381
     - 137 ps
     - 10.2 mV
   * - chgtol 1e-15 C
     - 44,900
     - 648
     - 21 ps
     - 4.0 mV
   * - chgtol 1e-15 C, trtol 20, 1 ns
     - 25,868
     - 375
     - 118 ps
     - 13.7 mV
   * - chgtol 1e-15 C, trtol 40, 2 ns
     - 19,630
     - 273
     - 167 ps
     - 21.4 mV
   * - chgtol 1e-15 C, reltol 3e-3
     - 25,532
     - 373
     - 109 ps
     - 10.7 mV
   * - chgtol 1e-15 C, reltol 5e-3
     - 21,059
     - 291
     - 200 ps
     - 21.9 mV
   * - chgtol 1e-13 C
     -
     - 212
     - 149 ps
     - 28.4 mV
   * - trtol 14
     -
     - 256
     - 227 ps
     - 25.5 mV
   * - 1 ns largest step
     - 24,520
     - 354
     - 139 ps
     - 10.8 mV
   * - 1 ns largest step, vntol 1e-5 V, abstol 1e-11 A
     - 23,957
     - 330
     - 137 ps
     - 9.0 mV

Every setting that loosens the error control (trtol, reltol, chgtol) moves the sense-enable edge by 100 to 300 ps and the split by up to 28 mV, so the timer's ramp and threshold are what the error control must follow; only the tighter charge tolerance comes close to the 10 ps reference, at 70 % more CPU. The largest step and the Newton tolerances only thin the points between accesses: a 1 ns largest step with vntol 1e-5 V and abstol 1e-11 A takes 13 % less CPU and leaves the error where it was (9.0 mV against 10.2 mV). The pattern and subblock benches now use these settings. The trim bench keeps its own (250 ps, default tolerances), because trim/record.csv comes from it.

The model bench no longer runs the offset deck under 30 seeds at each corner. It takes the offset sigma, like the cell-current and wordline-to-SAE sigmas, from the 30 fixed-seed samples of make mismatch at the corner (doc/mismatch.csv, where make mismatch now runs the offset bench as well); the sweeps still run the offset deck at each of their points, and the row sa_offset still runs its 30 samples at tt in CI. That takes about 13 minutes from each of the two model runs.

``.ci/run`` on a clean clone of 1855f91, with both changes, ended SIGNOFF PASS on both configurations and took 208.4 CPU minutes in 38.7 minutes. The model runs fell from 17 to 6 minutes and the faulted model runs from 17 to 5, but every other bench took 10 to 20 % longer than in the run of 00a38d1, the six pattern runs 139.5 minutes in place of 142.2, so the machine's speed took back what the pattern bench's settings saved. The budget is missed by 4 %. The same benches on a clean clone of ed921d5 took 183.8 CPU minutes with the same figures, so the machine's speed alone moves the total by about 12 %, across the budget. signoff/pending lists it as ci_time with the three attempts (gate cells and bypass, the offset sigma from make mismatch, the pattern bench's step and Newton tolerances). A cheaper pattern bench needs either fewer time points at the same accuracy, which no setting tried here gives, or a split measured by some other means than the sense-enable crossing of a coarse transient.

make pattern on a fresh clone
-----------------------------

Run as a new user would, on a fresh clone with an empty HOME, ``make pattern`` built the Python environment and the netlists and then stopped: every run reported that build/gds/rq_subblock.gds did not exist, because the target depended on the netlists but not on the drawn sub-block, whose extracted netlist every macro bench simulates. CI never met it, because ``make test`` builds the layout before ``signoff run``. The pattern and powerblocks targets now depend on the layout as the other macro targets do, and make pattern runs its two runs side by side, as many at once as the memory allows: tt, and tt at 1.62 V, 125 C, because signoff applies the supply and temperature of the row split_low_slow_hot to the corner asked for.

Sense-enable delay that still did not follow the cell over temperature
----------------------------------------------------------------------

The window-gated timer kept its split at a fixed code within 0.74 to 1.26 of its 1.8 V, 27 C value (make tracking), because the wordline-to-SAE time rose far less than the cell current fell when hot. The stage bench (benches/stages.sp, readrun's circuit with each stage probed, tt, 1.8 V, code 0, extracted sub-block, timer schematic) reproduces it on the timer before this change (build/stages_before in a working copy of 9bb02d8, the same deck with the detector node named det):

.. list-table::
   :header-rows: 1

   * - stage, before
     - -40 C
     - 27 C
     - 125 C
   * - cell current
     - 49.2 uA
     - 39.1 uA
     - 30.1 uA
   * - wordline to replica line at half supply
     - 166 ps
     - 182 ps
     - 183 ps
   * - detector
     - 73 ps
     - 72 ps
     - 66 ps
   * - replica line when the detector switches
     - 0.20 V
     - 0.28 V
     - 0.40 V
   * - ramp start
     - 22 ps
     - 24 ps
     - 28 ps
   * - ramp to the threshold stage
     - 133 ps
     - 147 ps
     - 161 ps
   * - ramp when the threshold stage switches
     - 0.36 V
     - 0.47 V
     - 0.63 V
   * - latch and driver
     - 110 ps
     - 112 ps
     - 113 ps
   * - wordline to SAE
     - 504 ps
     - 537 ps
     - 550 ps
   * - split
     - 103.4 mV
     - 87.0 mV
     - 64.8 mV

The ramp, three cell copies behind short switches, rose only 21 % while the cell current fell 39 %, and every other stage stayed flat. The timer now discharges its ramp through eight copies of a read cell behind four cascode switches, one per replica line, whose common node r0 is held at the supply by a series PMOS stack until a detector fires. Each switch starts as a cascode, so the ramp first swings by about a threshold at the copies' current before it follows r0, and that part of the delay lengthens when hot with the cell current and does not shrink at low supply. Each replica line has its own detector inverter (2.52/0.84 um), which replaces the shared PMOS pull-ups, and fire_b is a NAND of the threshold stage and the access window driving SAE through one inverter. The same bench on the new timer (build/stages):

.. list-table::
   :header-rows: 1

   * - stage, after
     - -40 C
     - 27 C
     - 125 C
   * - cell current
     - 50.1 uA
     - 39.8 uA
     - 30.1 uA
   * - wordline to replica line at half supply
     - 175 ps
     - 194 ps
     - 199 ps
   * - detector
     - 80 ps
     - 79 ps
     - 73 ps
   * - replica line when the detector switches
     - 0.20 V
     - 0.28 V
     - 0.40 V
   * - ramp start
     - 23 ps
     - 31 ps
     - 50 ps
   * - ramp to the threshold stage
     - 139 ps
     - 160 ps
     - 194 ps
   * - ramp when the threshold stage switches
     - 0.32 V
     - 0.43 V
     - 0.57 V
   * - latch and driver
     - 106 ps
     - 110 ps
     - 116 ps
   * - wordline to SAE
     - 523 ps
     - 574 ps
     - 631 ps
   * - split
     - 109.3 mV
     - 95.3 mV
     - 80.2 mV

The ramp and its start now rise 51 % from -40 to 125 C, and the split moves by +15 and -16 % in place of +19 and -26 %. The replica line, the detector and the voltages at which the detector and the threshold stage are seen to switch did not change in kind: the replica line still falls with the dummy wordline, and both voltages are taken when the stage's output crosses half supply, so they include the stage's own delay, which the slower line hot makes smaller. The replica column is part of the drawn sub-block and was left as drawn.

The attempts, each on the stage bench (extracted sub-block, timer schematic) at 1.8 V, 27 C with the trim pins stepped (build/dev/exp in a working copy of 9bb02d8):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - four copies behind the cascode switches and the held r0, per-line detectors
     - tracking within 8.6 to 11.0 % at code 0 over nine points at every process, but code 0 read 112.5 (ff) to 124.7 mV (ss), above the production rule, and the step was 20 to 25 mV
   * - 2
     - eight copies, unit capacitor 3.78/0.72 um
     - code 0 85.2 to 92.6 mV, but the steps grew from 10 to 23 mV across the codes (DNL 0.43 to 0.53)
   * - 3
     - transmission gates of the trim units 1.26 in place of 0.42 um, unit capacitor 2.1/0.72 um
     - steps within 0.09 of their mean; with the gates' junctions entered, code 0 read 99.8 mV at ss in readrun, so the gates were narrowed to 1.0 um (code 0 96.6 mV at ss, steps within 0.07 of their mean), kept
   * - 4
     - the r0 hold weakened to 2.1/0.18 um to cut its crowbar current
     - tracking 22 % at tt in place of 19 %, not kept
   * - 5
     - no hold, and the copies' sources pulled down by the detectors (about 100 fC a read less)
     - tracking 24 % at tt, not kept
   * - 6
     - hold without a crowbar: copies' sources pulled down by the detectors, r0 held by the full stack
     - tracking 17 % at tt but code 0 at 140 mV; with 12 or 16 copies still 121 to 125 mV, not kept

Attempt 2 failed on the trim switches: a 0.42/0.15 um transmission gate in series with a 23 fF unit has a time constant near 100 ps, so at the low codes, where the ramp falls in 130 ps, a unit followed the ramp only in part, and the first step was half the last. The wider gates bring it to a few ps.

The first macro run of this timer (make powerblocks at tt, production codes of the timer before it) gave the timer 35.8 uA and the macro 241 uW. The copies were held on through the whole access window, and once the wordline dropped and the replica line recovered, the detector turned the hold stack back on against them for the rest of CLK high. The stage bench had missed it, because it kept the wordline up and the precharge off to the end of its window; with both returned 1.4 ns into the window it gave 709 fC a read at code 3 in place of 488. The copies' pull-downs are now released by an inverter on SAE, which gives 549 fC on the same bench and leaves the ramp and the steps as they were (code 0 within 0.5 mV).

The hold stack carries a crowbar current from the opening of the access window until a detector fires (about 100 fC a read at tt, timer supply of the stage bench), which attempts 4 to 6 tried to remove; each lost tracking or put code 0 above the rule.

Precharge returned while the wordline was still on
--------------------------------------------------

The clock generator returned the selected block's precharge two stages after the wordline enable fell, and dropped the write enable with the access window. Both paths had five light stages from wl_en_b, while the wordline went through the block line and the wordline driver to sixteen 0.42/1.3 um access gates and its wire. The overlap bench (real registers, clock generator, block select, predecoder and wordline drivers on the extracted sub-block, a write and then a read of the opposite word after 3.0 ns of CLK low, 20 ps largest step) showed the precharge gate below the supply less 0.4 V 286.5 (tt), 361.9 (ss), 249.3 (ff), 253.9 (sf) and 340.7 ps (fs) before the wordline was below 0.4 V, and the write mux gate falling 358 to 582 ps before the written wordline was off (build/r52/before, the clock generator of 9cb766d).

The clock generator now holds a copy of one row's block line and wordline driver, driven from wl_en. Each copy stage has a quarter to a half of the real stage's pull-down and the same share of its load, and the copy wordline carries the access gates of two cells (four 0.42/1.3 um gates, with the channel ends of a zero side and of a one side). The precharge returns once the copy wordline is down and, on a write, once the write enable has fallen. The write enable is held past the access window until the copy wordline is down by one complex gate of wr, acc and copy_wl, so the write mux lets go after the wordline and the write driver has released the bitline before the precharge turns on.

The precharge now turns on 319.9 (tt), 544.2 (ss), 211.9 (ff), 247.4 (sf) and 463.1 ps (fs) after the wordline is off, the smaller of the write's and the read's end, and 309.2 to 573.8 ps at the four crossings of make crossings. The write mux gate starts to fall 276.7 to 688.6 ps after the wordline is off (build/r52/after, build/r52/crossings). The drawn wordline costs about 20 to 30 ps of this margin: with the schematic sub-block at tt the margin is 343.2 ps against 319.9 ps extracted, and the overlap before the change was 256.5 ps against 286.5 ps (build/r52/schematic). The copy draws 2.8 uA more in the clock generator (19.48 against 16.66 uA) and the sub-blocks draw 2.7 uA less, because the selected row no longer fights the precharge, so the power at tt stays at 196.0 uW (build/r52/powerblocks_before and powerblocks_after, make powerblocks). With a 3 ps largest step, clock to sense enable moves by less than 2 ps and the wordline enable to sense enable by 1 to 4 ps at tt and ss (build/r52/read_path), and the precharge release still leads the wordline by at least 151 ps, 2 to 15 ps less than before. A copy driven from its own inverter on wl_en_b kept wl_en's load and the wordline-enable-to-sense-enable time exactly, but gave 146.6 ps at ff, a clock to sense enable 3 to 7 ps slower and 0.4 uW more, and was not kept (build/r52/attempts).

Power above the 180 uW target after the timer and precharge changes
-------------------------------------------------------------------

The design target of 180 uW at tt with the extracted sub-block was missed by 16 uW before this change (195.97 uW, make powerblocks, build/runs/pb7), with the clock generator, the block select, the timer and the array above their budgets. The attempts, each make powerblocks at tt with the extracted sub-block and the periphery's schematic unless it says otherwise:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - precharge and write mux timed from a wordline copy, so the selected row no longer fights the precharge
     - 196.00 uW: the sub-blocks 2.7 uA less, the clock generator 2.8 uA more (build/r52/powerblocks_after, timer before this change)
   * - 2
     - timer output stage as a NAND of the threshold stage and the window into one inverter, in place of the NOR with two wide series PMOS devices
     - the cascode timer with it draws 13.27 uA against 12.97 uA for the timer before it, because of the hold's crowbar current (attempt 3); 198.92 uW (build/powerblocks)
   * - 3
     - timer holds without a crowbar current (attempts 5 and 6 of the timer note above)
     - 381 and 412 fC a read in place of 483 fC on the stage bench, about 2 to 2.5 uA less at 25 million reads a second, but tracking 24 and 17 % with code 0 at 140 mV; not kept
   * - 4
     - the cell copies released at SAE, after the first macro run of the cascode timer gave 241 uW
     - timer 35.8 to 13.27 uA, kept

The best figure is 198.92 uW. The remaining excess lies in the blocks that the by-node table of the README lists: the sense-line precharge and the wordline enable in the clock generator, the four precharge, block and write-mux lines in the block select, and the timer's hold. These drivers were not resized in this change; signoff/pending lists the target as power_budget.

Drawn sense amplifier: DRC, LVS and the latch crossing
------------------------------------------------------

The first DRC run of layout/rq_sense_amp.py failed on five counts. Magic keeps a poly contact 0.235 um from p diffusion (0.11 um from licon to psdm and the 0.125 um psdm enclosure), so every gate contact on the PMOS side was moved out to 0.32 um from the diffusion edge to its centre. The precharge row had been drawn as two half diffusions, which left a gap under the equaliser, broke difftap.3 and poly.4 and lost LVS one pfet; it is now one diffusion. The load's mcons sat at the 0.34 um licon pitch, 0.17 um apart against the 0.19 um rule, and now sit on every other column. The two sense-line stubs met at the centre of the precharge row with 0.13 um of met1 spacing and now end 0.06 um past their mcon. The NMOS shared gate column came within 0.2 um of the PMOS dummy (poly.2) and now stops at its contact.

Clean in DRC and LVS, the cell then gave an extracted mean offset of +9 mV against -1 mV on the schematic (offset bench, 30 samples at tt). The latch is very sensitive to an imbalance of its two nodes: a capacitor added to la alone in the schematic moved the offset by -7.6 mV at 0.1 fF, -22.3 mV at 0.3 fF and -43.7 mV at 0.6 fF, and at 1 fF the search ran to its end (offset bench at tt without mismatch, build/runs/sa_la_cap, schematic amplifier with the capacitor added). The cause was the crossing of the latch, whose two met1 lines ended over the tail and vdd source columns, so la and lb coupled differently to them. Both lines now lie in the gap at the well boundary, each 1.265 um long with the same contacts and one via, and the inner latch tracks land on the shared gate contacts. What remains is about 2.2 mV at nominal, because lb's line runs on the PMOS side and la's on the NMOS side (lb 0.07 fF more to vdd, la 0.016 fF more to tail).

Drawn timer: DRC and LVS
------------------------

Most failures of layout/rq_sae_timer.py came from pieces of one layer that came close without touching. In each trim unit the npc squares of the capacitor and switch gate contacts were 0.17 um apart diagonally, under npc.2's 0.27 um, so one npc strip now covers both contact rows, and close npc pieces are bridged only across the gap between them so that npc stays 0.09 um from the switch diffusion contacts (licon.4). The bottom substrate taps met the capacitors' p implant corner to corner and left nsdm and psdm slivers; the tap strip moved 0.45 um back from the vss well, and each implant is closed over any gap under its minimum width. Narrow met1 stubs between 0.32 um pads left notches under the 0.14 um spacing and were widened to the pad width. Where a 0.18 um PMOS gate continued onto a 0.15 um NMOS gate, the wider poly touched the n diffusion beside the gate (Magic poly.4), so the wide part now stops 0.13 um short of it. Magic asked for substrate taps in the lower half (LU.2), which the bottom tap strip gives. LVS first found r0 shorted to sae_b, because the cascodes' r0 strap started at the copies' left edge over the sae_b via pad; it now starts at the last copy. A dummy's switch gate contact lay outside the npc strip and was left open until the strip was extended.

Power above the limit with the drawn amplifier and timer in the macro
---------------------------------------------------------------------

Alone, both drawn blocks meet their rows extracted. The amplifier's offset under 30 fixed-seed samples at tt is +0.02 mV mean and 7.30 mV sigma (-21.9 to +21.9 mV at three sigma, against -1.0 and 6.67 mV on the schematic, build/signoff/rq_sense_amp, the layout of attempt 6 below); the first layout gave +1.4 and 7.43 mV. The timer's steps stay even (trim_dnl 0.035 to 0.057 at the five corners, build/timer_drawn and the clean-clone CI run of 9b3b874), but its wiring makes every code later: code 0 fires 429.6 ps after the replica edge at tt against 386.9 ps on the schematic, and the step is 78.4 against 76.8 ps (timerrun, build/timer_drawn and build/timer_schematic, the layout of attempt 5 below).

With both blocks given their layout keys in a working copy of the macro's configuration, two rows that hold on the schematic blocks move:

- Power. The power bench reads 218.6 uW at tt against the 200 uW limit (build/runs/drawn_power_both), and 202.7 uW with the timer alone extracted (build/runs/drawn_power_timer). make powerblocks (build/runs/drawn_pb_both) puts the rise in the amplifiers, 15.07 to 22.03 uA for the eight, in the timer, 13.27 to 16.21 uA, and 0.9 uA in the clock generator, whose sense-line precharge line now carries the amplifiers' drawn gates and wires.
- Trim centring. readrun at tt gives 643.8 ps from the wordline to SAE at code 0 and a split of 113.3 mV, against 574.2 ps and 95.3 mV with the timer's schematic (build/runs/drawn_readrun_timer and drawn_readrun_base). The stage bench (build/runs/drawn_stages_ext) puts 20 ps of it in the detector, whose four hit lines run side by side down one met2 channel to the hold stack and the cascodes, 33 ps in the ramp, 5 ps in the ramp's start and 9 ps in the threshold stage and driver. Code 0 then reads near or above the 100 mV point of the trim rule, whose centring needs code 0 below it at every process.

With both blocks extracted (the layouts of attempts 5 and 6 below), readrun at 1.8 V, 27 C reads 91.5 (ff) to 103.5 mV (sf) at code 0 and 184.0 (fs) to 218.3 mV (sf) at code 6, with a mean step of 15.1 (fs) to 19.0 mV (sf) (build/runs/drawn_readrun_all), against 87.3 to 97.3 mV, 189.5 to 221.4 mV and 16.6 to 20.7 mV with both on their schematics (make tracking). The timer's later sense enable is partly offset by a heavier sense node: the drawn amplifier adds its sense-line wire (8.1 fF a line) and the diffusion of its precharge, equaliser, isolation devices and their dummies, so readrun's sense node is 179 to 188 fF in place of about 158 fF. Code 0 then reads above the 100 mV point at ss and sf, and the step at fs falls to the lower end of its 15 to 22 mV range. Bringing the node back to 158 fF with a smaller sense-line capacitor raises the split a code again, so the timer's fixed delay has to come down as well.

The amplifier's charge comes from its latch nodes and its tail. sarun (one amplifier and its output latch, four reads at tt) gives 95.3 fC a read extracted against 60.6 fC on the schematic, with SAE to Q at 779 against 571 ps and a sense node of 172.7 against 158.5 fF (build/runs/drawn_sarun_ext and drawn_sarun_sch). Deleting capacitors from the extracted netlist (build/runs/drawn_sarun_variants) gives 89.5 fC without the 2.5 fF between la and lb, whose met2 tracks run side by side over most of the cell's height, 78.5 fC without any wire on la and lb, 91.3 fC without the wire on sae and 92.7 fC without the wire on tail. The rest, about 18 fC, is in the devices as drawn: the tail diffusion is 3.9 um2 with 34 um of edge against 1.74 um2 and 13.7 um in the schematic, and the four latch dummies carry their gates on tail.

The macro's configuration therefore still simulates the amplifier and the timer as schematics, and signoff/pending lists the drawn blocks in the macro as not built. Its layout keys reach the plain decks only: the command benches (trim, energy, model and sweepblocks) take the sub-block from the extracted netlist and every other block from cells/, so a production trim started with both keys in a working copy read code 0 exactly as on the schematic blocks (81.9, 80.4 and 84.9 mV at tt, ss and sf) and was stopped. Those benches must take the drawn amplifier and timer from the extracted netlist as well. The attempts so far:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - timer: each switch's ramp side contacted only next to the ramp line, and the ramp line narrowed and ended at the last unit
     - ramp wiring 5.82 to 4.28 fF, code 0 446.3 to 436.6 ps (timerrun at tt), wordline to SAE 634.4 ps and 111.0 mV at code 0 (stages), 218.49 uW (build/runs/drawn_pb_timer2); kept
   * - 2
     - amplifier: the latch NMOS dummies drawn as poly on field tied to vss, the latch diffusion ending at the tail contact
     - 83.7 fC a read, but an offset sigma of 8.6 mV (+33.0 mV at mean plus three sigma) and the outer active fingers at the diffusion ends; not kept. signoff's LVS drops a dummy only when its gate, source and drain share one net, so a dummy with its gate on vss on the tail diffusion would have to be in the schematic
   * - 3
     - the macro's estimated wire loads on sae and spre_b cut from 20 and 15 fF to 5 fF each, because the amplifier row's own rails now carry most of that wire
     - 216.92 uW (build/runs/drawn_pb_wire5); not committed while the macro simulates the schematic amplifier
   * - 4
     - timer schematic: detector NMOS 0.42 in place of 0.84 um, to trip earlier
     - 6.5 ps less from the wordline to SAE at code 0 (readrun, build/runs/drawn_detector_n042); not kept
   * - 5
     - timer: one slice for each replica input (cascode switch, detector and its hold device in one column at 1.05 um pitch), each hit line one straight li column
     - hit lines 3.73 to 4.61 fF down to 1.011 to 1.015 fF, the detector within 1.3 ps of the schematic, r0 3.40 fF, but the ramp 4.86 fF; code 0 at 429.6 ps and the step 78.4 ps at tt (timerrun, build/timer_drawn); kept
   * - 6
     - amplifier: each output inverter beside the latch node it reads, so the latch tracks run short and side by side for 1.3 um in place of 4.4 um, minimum-width inner tracks, latch NMOS dummies at 0.15 um length (gate, source and drain on tail), tail coupling of la and lb balanced
     - la and lb 6.69 to 6.00 fF of wire, la to lb 2.51 to 1.86 fF; 90.1 fC a read, SAE to Q 762 ps (sarun, build/runs/drawn_sarun_ext2); offset 1.1 mV without mismatch (build/runs/sa_offset_nominal); kept. The dummies at the pair's 0.6 um length would give about 93 fC

With the layouts of attempts 5 and 6 both blocks extracted give 216.04 uW (make powerblocks at tt, build/runs/drawn_pb_final: amplifiers 21.02 uA, timer 15.78 uA), still 16 uW above the limit, and the wire-load estimates of attempt 3 would take about 1.7 uW more off. The rest must come out of the circuits: the amplifier's latch nodes and tail, and the periphery blocks that the power section of the README lists above their budgets.

The rest of the timer's delay is in the ramp and the threshold stage. Deleting wire from the extracted netlist one net at a time put 29 ps of code 0 in the ramp's wire (about 7 ps a fF) and 14.5 ps in thr's 2.2 fF, the met2 riser to the NAND, with almost nothing in r0. Shortening both means placing the threshold inverter and the NAND at the ramp's end.

Sense-enable delay that depends on the replica input
----------------------------------------------------

With the edge on each replica input in turn, the timer fires code 0 at 429.6, 415.9, 398.8 and 382.5 ps at tt for rbl0 to rbl3 (timerrun, build/timer_drawn, extracted), and 386.9 to 343.0 ps on its schematic (build/timer_schematic), so the spread is the schematic's own. Over the corners it is 26.9 (sf) to 104.5 ps (fs) extracted and 23.5 to 98.2 ps on the schematic, up to a whole trim step at fs. The cause is the series hold stack: when the detector of an upper device fires, the devices below it stay on, and their internal nodes discharge with r0, while the detector of the device next to r0 cuts r0 off at once. The bench's rbl0 is the slowest input. Sub-block 0 is therefore read with the latest sense enable and sub-block 3 with the earliest. The pattern bench reads every sub-block, so its smallest split is taken over all four inputs. The four inputs can only be made alike in the schematic (a hold that releases r0 from any input in the same way, for instance a parallel stage driven by one NOR of the hits), which changes the timer's delay and the trim, so signoff/pending lists it as timer_input_spread.

Sense enable firing again with CLK held high past 1 us
-------------------------------------------------------

A run of the whole macro with the sub-block, the eight sense amplifiers and the timer extracted, every input driven from a sky130_fd_sc_hd buffer and CLK held high 40 us an access, fired SAE nine times in one read at ff, 1.98 V, 125 C, code 3, the first extra pulse 10.4 us after CLK rose. The selected wordline rose again with every pulse. At code 0 the first extra pulse came 1.15 us after CLK rose, and sf, 1.98 V, 125 C, code 2, fired none in 20 us. Q held the read data throughout. The supply averaged 51.6 uA while CLK stayed high, against 1.45 uA in standby at the same corner. That run is not a bench of the project.

Once SAE is up, sae_b releases the copies' pull-downs and rd_acc keeps the ramp's precharge off, so the ramp floats near ground. Leakage through the precharge device and the cascode switches lifts it to the trip point of the skewed inverter, thr falls, SAE falls and wl_en reopens the read, so the timer fires again. The skewed inverter conducts while the ramp sits between the rails. The circuit is unchanged. The datasheet and README give the clkhigh bench's 1 us as the only CLK high time that is checked.
