Design failures and their fixes
===============================

Each note gives what was seen, its cause and the change made. The runs named are schematic runs at the corner given.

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

Power above the limit (open)
----------------------------

The power bench at tt reads above the 200 uW limit. The attempts so far, each a run of the power bench at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - power
   * - 1
     - sense lines as the latch nodes
     - 303 uW
   * - 2
     - isolated latch, logic PMOS at least 0.18 um long
     - 257 uW
   * - 3
     - write-driver pull-ups narrowed to 1.26 um
     - 251 uW
   * - 4, not adopted
     - on top of 3, latch NMOS 2.5/0.6, latch PMOS 1.2/0.5 and tail 2.5 um
     - 240 uW

A run with each block class on its own supply (attempt 2, 50 MHz, alternating write and read with every bit changing) gave these average currents: sense amplifiers 25.7 uA, write drivers 21.7 uA, clock generator 21.4 uA, timer 19.7 uA (of which 9.3 uA is the bias), registers 18.5 uA, block select 13.2 uA, output latches 8.9 uA (7.2 uA of it is the 20 fF loads), sub-blocks 8.0 uA, wordline drivers 5.8 uA, predecoder 0.4 uA. Attempt 4 gave 4.93 mV of offset sigma over the 30 samples at tt (offset bench), but its pattern runs at the slow corners were not made, so it is not in the design. No single block carries the excess, so the 20 % still to be saved has to come from several of them: shared clock phases in the registers, a smaller latch, and a lower bias current with a wider mirror.
