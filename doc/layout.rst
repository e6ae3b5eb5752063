Layout of the multiplying stage
===============================

The multiplying stage zcstage is drawn by ``layout/zcstage.tcl`` in Magic on the kit's sky130A technology. Every device comes from Magic's sky130 generators, and the script reads the sizes and connections from the schematic netlist, so the layout follows the schematic. ``make layout`` writes ``build/layout/zcstage.gds``, and ``scripts/layout_picture.py`` draws ``doc/zcstage_layout.png`` from it with KLayout.

.. image:: zcstage_layout.png

Floorplan
---------

The devices stand in one row and hang from a common top line, so a tall device or macro does not lengthen the wiring of the short ones. Above the row lies a wiring channel in which each net has its own metal3 track, except where the script lists two nets of separate parts of the row on one track. Each terminal reaches its track by a vertical metal2 stub, and the capacitors by metal4. A transistor with several fingers is drawn as one device per finger, each in its own guard ring, which ties its well or substrate. The row is 952 um long, which puts 131 to 162 fF of wiring on the bottom plates and 7 to 14 fF on each inner node of the detector (see the design failures). It runs from left to right as follows:

.. list-table::
   :header-rows: 1

   * - group
     - contents
   * - capacitors
     - C1 and C2 in a common-centroid array with its dummy ring
   * - summing node
     - the top-plate switch MTOPN and MTOPP
   * - detector
     - input pair, the two resistor-loaded gain stages, the mirror stage and the output latch
   * - ramp
     - the ramp's on and off logic, the 8:1 mirror and both switched cascodes
   * - switches
     - preset, ramp-slope junction, DAC legs, then each booster with the switch that it drives
   * - logic
     - phase buffers and the DAC decode, in the schematic's order

Capacitors
----------

C1 and C2 are eight 125 fF cap_mim_m3_1 units in two rows, ABBA over BAAB, inside a ring of 16 dummy units. The dummies have both plates tied to VSS through a metal3 frame. The top plates of the eight real units are joined on metal4 in the gap between the two real rows, and X leaves the array on metal4 past the dummy column. The bottom plates leave on metal3 tabs into the gaps below and above the real rows, where metal2 buses collect C1B on the left and C2B on the right. No bottom-plate or output wire runs beside X inside the array. In the channel the X track lies between the VSS and VDD tracks. Rows of the array are 12.6 um apart, because a bottom-plate tab must clear the next row's capm by 1.34 um.

Boosters and detector
---------------------

The four gate boosters are one subcell, ``zcstage_booster``, drawn once from the SAMPLE copy and placed four times. Its boosted gate and boot-capacitor nodes take the lowest tracks of its own channel and leave at the side where its switch stands, because wiring on those nodes divides the boost.

The detector's input pair is interdigitated ABBA, one finger of each device per slot. Each load resistor is four series segments of res_high_po, and the segments of the two matched resistors alternate. The high-impedance nodes of the gain stages, the mirror stage and the output latch take the lowest tracks of the channel, because their wiring sets the detector delay. The two nodes of a differential pair are split by a quiet bias or reference track, and a gain-stage node shares its track with a latch node that lies further along the row.

Checks
------

``signoff/zcstage.toml`` judges zcstage alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, and the stage_gain row of the specification on the extracted netlist at tt, ss_cold and ff_hot. The other blocks stay schematic there. The planted fault ``tests/faults/mim_unit.patch`` leaves one C1 unit's top plate off X, which LVS must catch.
