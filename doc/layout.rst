Layout of the multiplying stage
===============================

The multiplying stage zcstage is drawn by ``layout/zcstage.tcl`` in Magic on the kit's sky130A technology. Every device comes from Magic's sky130 generators, and the script reads the sizes and connections from the schematic netlist, so the layout follows the schematic. ``make layout`` writes ``build/layout/zcstage.gds``, and ``scripts/layout_picture.py`` draws ``doc/zcstage_layout.png`` from it with KLayout.

.. image:: zcstage_layout.png

Floorplan
---------

The stage is 714 um wide and 104 um high. It stands in two rows on either side of one wiring channel. The lower row hangs from the channel and holds the switches, the four boosters and the ramp. The upper row stands on the channel and holds the capacitor array, the detector and the logic. The array's west edge lies over the sampling switches and the DAC legs, and the detector starts where X leaves the array, so the bottom plates, X and the detector's input reach their devices across the channel and not along it.

Each net of the channel has a metal3 track. The nets whose wiring loads the ramp or delays the detector take the lowest tracks with an empty track beside each, and the other nets are packed above them, each on the lowest track where it fits. A terminal of the lower row reaches its track by a vertical metal2 stub, and a terminal of the upper row comes down to the channel's top edge and on to its track on metal4. A transistor with several fingers is drawn as one device per finger, each in its own guard ring, which ties its well or substrate.

.. list-table::
   :header-rows: 1

   * - row
     - from west to east
   * - upper
     - capacitor array, detector block, logic block
   * - lower
     - LOOP booster and MLOOP, SAMPLE booster and MS2, MS1, the DAC legs MDACN and MDACP, MDACZ and its booster, MFB and its booster, MPRESET and MCOMP, the ramp

The detector and the logic are blocks of their own, each one row under its own channel, turned upside down onto the stage's channel. Their nets that leave the block rise to its edge at one end: the detector's X at its west end, next to the array, and all of the logic's at its west end.

Capacitors
----------

C1 and C2 are eight 125 fF cap_mim_m3_1 units in two rows, ABBA over BAAB, inside a ring of 16 dummy units. The dummies have both plates tied to VSS through a metal3 frame, which drops to the channel at its lower left. The top plates of the eight real units are joined on metal4 in the gap between the two real rows, and X leaves the array on metal4 past the dummy column at its east side and drops to the channel. The bottom plates leave on metal3 tabs into the gaps below and above the real rows, where metal2 lanes collect them. C1B is joined at the west side of the array and C2B at the east side, and the lower C2B lane runs on to the west side under the end of the C1B join, so both bottom plates drop to the channel at the west side, next to their sampling switches. A C2B drop at the east side would run beside X and add about 2 fF to C2 alone, which lowers the stage gain by about 0.17%. Rows of the array are 12.6 um apart, because a bottom-plate tab must clear the next row's capm by 1.34 um.

Boosters and detector
---------------------

The four gate boosters are one subcell, ``zcstage_booster``, drawn once from the SAMPLE copy and placed four times. Its boosted gate and boot-capacitor nodes take the lowest tracks of its own channel and leave at the side where its switch stands, because wiring on those nodes divides the boost. The DACMID and FEEDBACK boosters are mirrored, so that each stands east of its switch.

The detector block holds the top-plate switch, the input pair, the two resistor-loaded gain stages, the mirror stage and the output latch in one row of 166 um. Its input pair is interdigitated ABBA, one finger of each device per slot. Each load resistor is four series segments of res_high_po, and the segments of the two matched resistors alternate. The mirror stage stands with its loads and its clamp side by side and its tail ahead of it. The high-impedance nodes take the lowest tracks of the block's channel with an empty track on each side, and the two sides of a gain stage lie four tracks apart with a node of the other stage between them, because coupling between the two sides counts twice.

Wiring loads
------------

The wiring capacitance of each net is the sum of its coupling capacitors in ``build/extracted/zcstage.spice``, written by ``signoff extract signoff/zcstage.toml zcstage``. The first column is the one-row layout of commit fec26db, the second the layout of commit f0a36f6.

.. list-table::
   :header-rows: 1

   * - net
     - one row (fF)
     - two rows (fF)
   * - C1B
     - 162.2
     - 72.8
   * - C2B
     - 131.2
     - 70.6
   * - OUT
     - 53.8
     - 28.4
   * - IN
     - 29.7
     - 25.8
   * - X
     - 80.5
     - 87.7
   * - PRE_N1, PRE_N2
     - 12.7, 13.6
     - 9.0, 10.4
   * - PRE_M1, PRE_M2
     - 8.8, 7.9
     - 9.1, 9.2
   * - MIR_O, MIR_D
     - 8.2, 9.4
     - 5.1, 7.5
   * - DET_Q, DET_N
     - 7.3, 7.2
     - 6.6, 6.6

Each bottom plate keeps about 52 fF inside the array. Of that, 24 fF to X is the edge capacitance of its four units, which Magic extracts between the plates of a bare unit (5.9 fF each), and 11 fF is its units' bottom plates to the substrate. The rest of each detector node is mostly the per-finger drawing of its devices, about 0.5 fF for each terminal.

Results
-------

The figures below come from ``signoff sim signoff/unazca.toml BENCH --corner CORNER --samples 0`` on the layout of commit f0a36f6, with the stage extracted by signoff and every other block schematic, and again with ``--at step_max=1.25n`` for the halved step limit. The one-row column gives the earlier figures of the same benches on the layout of commit fec26db, where the stage figure is the range over ten mismatch seeds.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - limit
     - one row
     - two rows, 2.5 ns step
     - two rows, 1.25 ns step
   * - timing, ss_cold
     - fire_ns
     - 400
     - 453.3
     - 419.61
     - 419.59
   * - timing, ss_cold
     - overshoot_mv
     - 50
     - 45.6
     - 43.917
     - 43.903
   * - stage, tt, no mismatch
     - gain_error_pct
     - 0.2
     - 0.67 to 0.83 (10 seeds)
     - 0.501
     - 0.496
   * - residue, tt, no mismatch
     - inl_mv
     - 0.5
     - 0.374
     - 0.170
     - 0.148
   * - residue, ss_cold, no mismatch
     - inl_mv
     - 0.5
     - 0.241
     - 0.080
     - 0.072
   * - residue, ff_hot, no mismatch
     - inl_mv
     - 0.5
     - 0.618
     - 0.104
     - 0.096

With the wiring of C1B, C2B, OUT and IN left out of the extracted netlist, the same timing run fires at 375.6 ns, so these four nets cost 44 ns, about 0.22 ns for each femtofarad. With the wiring of the detector's eight inner nodes left out, the overshoot falls to 20.5 mV, against 17.8 mV on the schematic. On the layout of commit 6a15927, which had 46.2 mV, leaving out the mirror and latch nodes alone gave 28.2 mV and leaving out the four gain-stage nodes alone gave 37.3 mV, so the mirror stage and the latch input weigh about twice as much for each femtofarad as the gain stages. These runs are ngspice on copies of the signoff run folders with the named nets' wiring capacitors removed, at the 2.5 ns step limit only.

After these runs the schematic changed in three places that the script follows: the two SAMPE inverters are three times minimum, because on the drawn wiring the top-plate switch opened late and its bottom plates' charge read as 0.5 to 0.7% of gain; the detector's mirror and output stages carry twice the current; and the ramp mirror is 9:1. On commit 91c6db1 (before the swap gates of the test path) the same ``signoff sim`` runs give 382.53 ns and 42.855 mV (timing, ss_cold) and 0.0325% (stage, tt, no mismatch). The sign-off run's figures are in the README.

Checks
------

``signoff/zcstage.toml`` judges zcstage alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, and the stage_gain row of the specification on the extracted netlist at tt, ss_cold and ff_hot. The other blocks stay schematic there. The planted fault ``tests/faults/mim_unit.patch`` leaves one C1 unit's top plate off X, which LVS must catch.
