Raven-Quad 32 x 8 SRAM macro
============================

Raven-Quad is a synchronous single-port SRAM of 32 words by 8 bits on SKY130, for handheld processor chips. It works from 1.62 to 1.98 V and from -40 to 125 C. The 256 cells form four sub-blocks of 8 x 8, each with its own bitlines, precharge and replica column; A[4:3] select the sub-block and A[2:0] its row, so an access moves one wordline of eight cells and eight bitline pairs. Sense enable is self-timed by the replica column of the selected sub-block and a delay stage with a 3-bit trim on pins, set once in production.

Every figure below names the run that made it and says whether it comes from the transistors with the extracted sub-block (the drawn 8 x 8 sub-block from its extracted netlist, the periphery from its schematic), from a schematic, or from the read model. Limits are the specification's. The sign-off run is ``signoff run signoff/raven_quad.toml`` inside ``.ci/run`` on a clean clone of commit 4145f82 at the five corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C), sf (1.98 V, -40 C) and fs (1.62 V, 125 C), where sf is fast NMOS with slow PMOS.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - function
   * - CLK
     - in
     - the rising edge samples CEN, WEN, A and D and starts the access; precharge is restored while CLK is low
   * - CEN
     - in
     - chip enable, active low, sampled at CLK rise
   * - WEN
     - in
     - write enable, active low, sampled at CLK rise
   * - A[4:0]
     - in
     - word address; A[4:3] select the sub-block, A[2:0] the row
   * - D[7:0]
     - in
     - write data, sampled at CLK rise
   * - Q[7:0]
     - out
     - read data, valid at the access time after CLK rise and held until the next read; a write leaves Q unchanged. Q is unknown until a word has been read
   * - TRIM[2:0]
     - in
     - static sense-enable delay code, 0 the shortest; tie to the production code below
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operation
---------

A read takes A and WEN high at the rising edge with CEN low. Only the selected sub-block's precharge is released, then its wordline and its dummy wordline rise together. The read cells discharge one line of each bitline pair into the shared sense lines through the read mux, while the eight replica cells discharge the replica bitline. A detector on the replica line starts the trimmed delay stage, which raises SAE. SAE isolates the mux, fires the eight sense latches and drops the wordline, and the output latches drive Q. CLK falling resets SAE and the sense latches and starts the precharge.

A write takes WEN low. The write drivers drive the registered data through the write mux of the selected sub-block while its wordline is high, until CLK falls. Q keeps the last read data.

Standby is CEN high with CLK stopped low. Nothing is biased between accesses, so the macro draws only leakage in standby and the first access needs no wake-up beyond the input setup time. While CLK stays high after a read, the timer's ramp floats once SAE has risen, so the macro draws more than its standby leakage. Held high beyond the 1 us of the clkhigh bench, sense enable and the wordline fire again (seen failing at ff, 1.98 V, 125 C), while Q keeps the read data.

The macro holds no feedback amplifier and no self-biased block. The sense amplifier is a latch that regenerates only while SAE is high, and the timer's ramp is discharged by read-cell copies that the access window and the replica detector switch, with no bias or reference between accesses. There is therefore no loop whose stability, and no bias point whose start-up, has to be shown.

Timing
------

Inputs are driven through 50 ohm with 50 ps edges, with 20 fF on each output. The pattern bench runs every access at the least times below at all five corners and at the crossings of the supply and temperature ranges (README, crossings).

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - parameter
     - value
     - basis
   * - CLK high, least
     - 5.0 ns
     - slowest read to the output latch, 4.07 ns at ss (pattern, extracted, CI run)
   * - CLK high, most
     - none
     - Q keeps the read data. Sense enable fires once an access for up to the 1 us of CLK high that clkhigh runs, and fires again when CLK is held high longer (seen failing at ff, 1.98 V, 125 C).
   * - CLK low, least
     - 3.0 ns
     - bitline and sense-line precharge after a write, ahead of a read of opposite data
   * - least cycle
     - 8.0 ns
     - CLK high plus CLK low
   * - setup of CEN, WEN, A, D to CLK rise
     - 3.0 ns
     - the pattern bench changes inputs at the falling edge
   * - hold of CEN, WEN, A, D after CLK rise
     - 0.3 ns
     - holdwake: a read with CEN rising 0.3 ns after the edge moves SAE by 0.028 trim step at ss, 1.62 V, 125 C (extracted, CI run)
   * - t_wake, CEN fall to CLK rise after a deselected cycle or standby
     - 3.0 ns
     - holdwake: the first read after standby moves SAE by 0.036 trim step (extracted, CI run); equal to the setup time
   * - access time, CLK rise to Q, 20 fF
     - 4.07 ns worst
     - at most 6 ns (specification); per corner below

Trim
----

TRIM sets the delay from the replica trip to SAE in binary-weighted steps of 77 ps at tt, 16.6 (fs) to 20.7 mV (sf) of split a step at 1.8 V, 27 C, each step within 0.09 of the mean step (make tracking, readrun at 1.8 V, 27 C, build/tracking, extracted sub-block). Each step is one, two or four identical capacitor units switched onto the ramp of the current-starved stage, whose current comes from eight copies of a read cell behind cascode switches. The production code is picked once per process at 1.8 V and 27 C and held over supply and temperature. ``make trim`` runs the trim bench at each process: the whole macro with the pattern stimulus in one ngspice run, the code stepped from 0 with alterparam and reset until every bit reads with zero errors and at least 100 mV of split. It adds one step and writes trim/codes.spice and trim/record.csv. It writes nothing when a process has no passing code or its pick would exceed 7.

.. list-table:: Production codes (make trim, build/trim, extracted)
   :header-rows: 1

   * - process
     - code 0, smallest split (mV)
     - first passing code
     - split at that code, smallest / largest (mV)
     - production code
   * - tt
     - 81.9
     - 2
     - 105.7 / 135.7
     - 3
   * - ss
     - 80.4
     - 2
     - 107.2 / 135.3
     - 3
   * - ff
     - 79.3
     - 2
     - 106.4 / 132.9
     - 3
   * - sf
     - 84.9
     - 2
     - 120.2 / 144.6
     - 3
   * - fs
     - 77.4
     - 3
     - 119.1 / 141.8
     - 4

Code 0 reads below the 100 mV point at every process, so the rule finds it from below. The split against the code from readrun at 1.8 V, 27 C (make tracking, build/tracking, extracted sub-block):

.. image:: split_code.png

Electrical characteristics
--------------------------

Figures at the five corners, with the production codes (trimmed: 3 at tt, ss, ff and sf, 4 at fs) and, where the specification asks for it, code 4 (untrimmed) beside them. The trimmed figures are the CI run's (4145f82); the untrimmed ones come from the pattern bench at code 4 at each corner (build/untrimmed_a and _b) with the CI deck's settings. Both are transistor runs of the whole macro with the extracted sub-block, 20 fF on each output.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 12 16

   * - parameter (bench)
     - tt
     - ss
     - ff
     - sf
     - fs
     - limit
   * - errors, 256 bits, three patterns, trimmed / code 4 (pattern)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - access time, CLK to Q, trimmed / code 4 (ns)
     - 2.66 / 2.74
     - 4.07 / 4.16
     - 2.08 / 2.13
     - 2.18 / 2.23
     - 3.52 / 3.52
     - at most 6
   * - split at SAE, smallest, trimmed / code 4 (mV)
     - 131.8 / 143.1
     - 149.3 / 164.0
     - 118.7 / 133.5
     - 166.5 / 178.8
     - 112.8 / 112.8
     - at least 80
   * - split at SAE, largest, trimmed / code 4 (mV)
     - 152.6 / 170.6
     - 179.0 / 194.7
     - 146.5 / 161.4
     - 192.7 / 211.6
     - 136.2 / 136.2
     - at most 300
   * - read SNM at 1.62 V, worse of -40 and 125 C, bitcell schematic (snm, mV)
     - 467.5
     - 480.8
     - 451.7
     - 419.4
     - 505.3
     - at least 130
   * - sense-amplifier offset sigma, 30 seeds, amplifier schematic (offset, mV)
     - 6.67
     -
     -
     -
     -
     - at most 12
   * - power, 50 MHz, alternating write and read (power, uW)
     - 198.9
     -
     -
     -
     -
     - at most 200
   * - standby leakage, 1.98 V, 125 C, CLK stopped (leakage, uA)
     - 
     - 
     - 1.48
     -
     -
     - at most 25
   * - read energy, and against all four sub-blocks enabled (energy)
     - 58.5 %
     -
     -
     -
     -
     - at most 65 %, stretch
   * - retention, checkerboard held at 1.2 V, 125 C (retention, errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, stretch

The split grows with the code: at code 4 the smallest split sits 11 to 15 mV higher at tt, ss, ff and sf and the access is 0.05 to 0.09 ns longer; code 4 is fs's production code. The specification's supply and temperature ranges are also covered at their crossings (ss, ff and sf at 1.62 V, 125 C and fs at 1.62 V, -40 C): 0 errors, access at most 4.03 ns, smallest split 102.0 to 143.9 mV (make crossings, README).

A read of bit 0 at tt at the production code 3 (the model bench's transistor read, extracted sub-block, make plots, build/plots): the wordline rises about 1.1 ns after CLK, SAE fires about 0.8 ns after the wordline (804.6 ps from wordline to SAE), and the sense line has fallen by about 145 mV when it does.

.. image:: read_waveforms.png

Read model and failure probability
----------------------------------

The read model (model/, a Python model, not a circuit simulation) takes the split as the cell's read current times the development time over the sense-node capacitance, split = I_cell t_dev / C_sense. t_dev runs from the point where the cell current reaches half its value to SAE at the applied code, less the lag of the shared sense line behind the local bitline through the read mux. A bit fails when its split falls short of the sense amplifier's offset; the split's spread comes from the cell-current and wordline-to-SAE sigmas and the offset's from the offset bench, each over 30 fixed-seed samples at the corner (make mismatch, doc/mismatch.csv). A read fails when any of its 8 bits does, the macro when any of its 256 cells does.

The model bench takes the inputs at each corner from block runs with ideal control edges on the extracted sub-block and compares the model with the smallest split of a transistor read through the real clock generator, block select and precharge (CI run 4145f82, extracted sub-block, production codes):

.. list-table::
   :header-rows: 1

   * - corner
     - I_cell (uA)
     - C_sense (fF)
     - replica trip (ps)
     - WL to SAE (ps)
     - t_dev (ps)
     - model split (mV)
     - transistor split (mV)
     - error (%)
   * - tt
     - 38.2
     - 157.1
     - 166.5
     - 804.6
     - 599.0
     - 145.8
     - 146.2
     - 0.28
   * - ss
     - 31.8
     - 159.3
     - 227.6
     - 1149.0
     - 895.5
     - 179.0
     - 165.8
     - 7.93
   * - ff
     - 42.2
     - 157.7
     - 142.7
     - 665.7
     - 467.5
     - 125.0
     - 139.9
     - 10.63
   * - sf
     - 65.0
     - 159.2
     - 113.4
     - 612.0
     - 398.5
     - 162.8
     - 180.4
     - 9.75
   * - fs
     - 21.0
     - 156.7
     - 235.7
     - 1211.4
     - 965.0
     - 129.6
     - 132.8
     - 2.41

The specification allows 15 %. The worst error, 10.63 % at ff, is the equation's: at ff and sf the block runs with ideal edges agree with the transistor read within 0.3 %, and the model takes the sense line's lag off a development time of only 400 to 470 ps there (CI run of 4145f82, extracted sub-block).

``make sweeps`` gives the model's failure probability against code, supply and temperature at every process (doc/model_sweeps.csv and the figure below, from the model with block runs of build/sweeps on the extracted sub-block). At the production codes the smallest model split over 1.62 to 1.98 V and -40 to 125 C is 109.2 mV (ff, 1.62 V, 125 C), and the largest failure probability of a macro read (any of the 256 cells) 10^-31.1 (sf, 1.62 V, 125 C). On the present design the offset sigma is 6.6 to 6.9 mV and the split's sampled sigma 2.6 to 6.2 mV (make mismatch), small against a split of 90 mV or more, so the probability is set by the tail of a normal distribution far beyond any sampled case; it says that the split, not mismatch, limits the read.

.. image:: model_failure.png


Self-test controller rq_bist
----------------------------

rtl/rq_bist.sv is a synthesisable self-test controller for the chip's logic to place beside the macro. It drives CLK-synchronous CEN, WEN, A and D from registers on the rising edge, so the macro samples them one cycle later, and compares Q on the edge after the read.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - clk
     - in
     - the macro's CLK
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a run when sampled high while not busy
   * - q[7:0]
     - in
     - the macro's Q
   * - cen, wen, a[4:0], d[7:0]
     - out
     - to the macro's pins
   * - busy, done
     - out
     - a run is going on, the last run has finished
   * - pass
     - out
     - the last run found no wrong bit
   * - fail_addr[4:0], fail_bits[7:0]
     - out
     - the first failing word and its wrong bits (read xor expected)

A run takes 219 cycles (1.752 us at 8 ns): the checkerboard and its inverse, each written to all 32 words and read back, a different value in every word so that aliased rows fail, and in each sub-block a write followed at once by a read of opposite data on the same bitlines, in both polarities. It tests at the applied trim code and does not search the trim.

Its bench (Icarus, against a behavioural macro) passes a good macro and reports the expected first address and bits for eight defective ones, with 0 failures; the reset test finds no unknown or floating output (logic and reset rows). The stock OpenROAD flow on sky130hd (flow/run.sh, slow and fast corners, 5 % derate, 8.0 ns clock with 5.0 ns high, the macro's setup, hold and access on the pins) gives 383 cells (3224 um2, 96 of them taps) on an 88 x 88 um die, no route or antenna violation, a worst setup slack of 1.40 ns and a worst hold slack of 0.115 ns (CI run 4145f82).


Area and layout
---------------

Three blocks are drawn under the kit's logic rules (layout/) and are clean in the kit's KLayout DRC deck and Magic's full rules, with an LVS match, each in its own configuration: the sub-block (489 devices, 52.61 x 23.26 um, 1223.7 um2, of which the 64 data cells fill 73 %; the bitcell measures 5.42 x 2.58 um), the sense amplifier on the 5.42 um column pitch (16 devices, 5.42 x 22.24 um, 120.5 um2) and the sense-enable timer (70 devices, 22.325 x 14.825 um, 331.0 um2). The rest of the periphery is not drawn. From the drawn blocks and the periphery's transistor count at the drawn amplifier's and timer's area per transistor, the macro's blocks come to about 11800 um2, an estimate with nothing for the wiring between them (make area). A 32 x 8 flip-flop array with the same pins and cycle takes 12065 um2 of standard cells on a 30151 um2 die through the stock OpenROAD flow on sky130hd (make ffarray).

.. image:: rq_subblock_layout.png

.. image:: rq_sense_amp_layout.png

.. image:: rq_sae_timer_layout.png

Open items
----------

These design aims of the project are not yet met, and signoff/pending lists them with their figures: power within the 180 uW design target (198.9 uW), the pattern bench's split within 5 mV of a run at a 1e-15 C charge tolerance read by read (up to 9.7 mV at fs), a lighter sense node, an access of at most 3.3 ns at the worst corner, the whole CI run within the 150 CPU-minute aim (164.4), and the drawn sense amplifier and timer in the macro's benches, which with both extracted read 218.6 uW at tt against the 200 uW limit (power bench in a working copy with both layout keys, build/runs/drawn_power_both). Every figure above uses the schematic amplifier and timer.

No row is out of reach.
