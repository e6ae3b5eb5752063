UNAZCA datasheet
================

UNAZCA is a 10-bit, 50 kS/s cyclic ADC on SKY130 for the diagnostics monitor of an optical-transceiver controller. It converts a single-ended input from 0.4 to 1.2 V (LSB 0.78 mV) and draws under 40 uW at 50 kS/s. Two identical 1.5-bit multiplying stages pass the residue back and forth. Each stage replaces the op-amp with a zero-crossing detector and a cascoded current source that ramps its output until the detector fires. A bootstrapped bottom-plate switch samples the input, two StrongARM comparators per stage on a resistor ladder form the sub-ADC, a bias mirror takes 1 uA from the bench, a phase generator of kit standard cells drives the switches, and a SystemVerilog controller corrects the ten 1.5-bit decisions into an 11-bit code.

Every figure below names its run and says whether it comes from the model, the schematic or the extracted layout. Where a block is drawn (the multiplying stage), the transistor benches simulate its extracted netlist, and the other blocks are simulated from their schematics with estimated wire loads. The specification table comes from the CI run of commit 1505190, the model's SNDR and its agreement with the transistors included. Every locked row is met there except codes_typical, whose code error at tt is 1.3 LSB against 1 LSB at the top input (1.19 V), and the testmode rows, which gave a figure at ss_cold only, because a log line of the bench was cut at tt and ff_hot. The table marks the testmode rows as not run, because signoff wrote no value for a row that failed. At ss_cold the bench read 0.0040% of gain error and 0.010 mV of offset error. That row and the other open items stand in ``signoff/pending`` with their reasons.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VIN
     - analog in
     - 0.4 to 1.2 V from the monitor multiplexer, sampled at the end of cycle 0 of each frame
   * - VREFP, VCM, VREFN
     - analog in
     - 1.3, 0.8 and 0.3 V references
   * - IBIAS
     - analog in
     - 1 uA drawn into an on-chip pfet diode
   * - CLK
     - digital in
     - 1 MHz, 50% duty cycle; a frame is 20 cycles
   * - RST_N
     - digital in
     - asynchronous reset, active low
   * - DOUT[10:0]
     - digital out
     - code in steps of 1.0 V/2048 = 0.488 mV
   * - DRDY
     - digital out
     - one-cycle strobe with each new code, none for the first frame after reset
   * - HALT, FORCE[1:0]
     - digital in
     - test mode and the forced first decision
   * - VTEST
     - analog in
     - test pin, a transmission gate to one input of stage B's upper comparator in test mode
   * - TDEC
     - digital out
     - that comparator's decision in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typical
     - max
   * - supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - clock
     -
     - 1 MHz
     -
   * - reference source impedance
     -
     - 100 Ohm with 100 pF at the pin
     -
   * - input source impedance
     -
     - 1 kOhm
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Skewed process corners are outside the conditions that the sign-off and ``make crossings`` cover. At sf, 1.62 V and -40 C the converter fails, because stage A's detector can fire as its ramp starts.

Conversion
----------

The clock is split into two phases of 500 ns. While CLK is high stage A amplifies and stage B samples the output of A, and while CLK is low the roles swap. Stage A samples VIN at the end of cycle 0, the stages give d1 to d10 over cycles 1 to 5, and the controller stores

    DOUT = 1024 + sum of d_i 2^(10-i)

at the end of cycle 5 and pulses DRDY. The detectors and ramps are off for cycles 6 to 19. Each residue carries a positive overshoot, the ramp's slope times the detector's delay, which refers to the input as an offset of about one overshoot.

Specification
-------------

.. include:: datasheet_table.rst

Power
-----

The power bench runs the whole converter with the controller as its gate-level netlist of kit standard cells at transistor level, over the frame after the first.

.. list-table::
   :header-rows: 1

   * - source
     - power at tt, 50 kS/s
   * - VDD: the analog core, the phase generator and the controller
     - 30.45 uW
   * - references VREFP, VCM, VREFN
     - 0.55 uW
   * - clock pin
     - 0.02 uW
   * - total (at most 40 uW)
     - 31.03 uW

These figures come from the power deck in the CI run of commit 1505190, with the stage extracted and the other blocks from their schematics. The next frame read 31.01 uW in a hand run of the earlier two-frame deck, whose average over both was 31.02 uW. At the deck's earlier reltol of 1e-3 the gate-level controller's transistor flip-flops restarted frames early, and the CI run of c5e2c6f read 37.31 uW over frames of uneven length. The bench does not split VDD between blocks, because they share the supply pin. The detectors and ramps draw only in cycles 0 to 5 of each frame.

Trim
----

The offset is removed with a one-point digital trim and gain is never trimmed. The host converts the 0.4 V reference input of the monitor multiplexer, stores that DOUT as T, and reads every later conversion as the 10-bit code (DOUT - T) x 5/8, in LSB of 0.78 mV. The references span 1.0 V against the 0.8 V input range, so the whole range converts without clipping for any offset within 100 mV.

The overshoot drifts with temperature. On the extracted stage at tt (``make crossings``, revision 3a4a78b) the offset moved by 66.4 uV per degree between -40 and 85 C, from 58.20 to 66.50 mV, and a trim taken at 27 C left errors of 6.55 LSB at -40 C and 5.13 LSB at 85 C, against 0.68 and 0.75 LSB with a trim taken at each temperature. The host must therefore re-read T in every multiplexer scan.

Test mode
---------

Production test measures stage A's gain and offset as loaded in test mode, through stage B's upper comparator. Both lie below the gain and offset with which the stage converts, because in test mode stage A's output also carries the test path. With HALT high every frame is one clock cycle. Stage A samples VIN and amplifies with d1 forced by FORCE (00 free, 01 for -1, 10 for 0, 11 for +1), stage B samples that residue, and its upper comparator compares it with VTEST in place of the upper ladder tap. TDEC gives the decision at the next rising edge, high when the residue lies above VTEST. FORCE = 11 at the edge that enters test mode swaps the comparator's inputs until HALT falls, and TDEC keeps its sense in both orders. In test mode both comparator inputs are held on equal capacitors of about 250 fF that are released about 0.5 ns before the strobe, so the strobe kick lands on both alike. The frame that starts as HALT falls gives no DRDY.

.. list-table::
   :header-rows: 1

   * - step
     - tester action
   * - 1
     - in the direct order, for each forced decision, find the null of VTEST at two inputs (0.50 and 0.60 V for d = -1, 0.75 and 0.85 V for 0, 1.00 and 1.10 V for +1) by bisection to 24.4 uV, one conversion for each halving
   * - 2
     - re-enter test mode in the swapped order and find the same six nulls
   * - 3
     - fit residue = VCM + G (VIN - VCM) - d D + O to the mean of the two nulls at each input, which gives gain G, step D and offset O without the comparator's offset. G and O are stage A's gain and offset as loaded in test mode.
   * - 4
     - take half the difference of the two nulls as the comparator's offset

``unazca.tester.fit_swapped`` does steps 3 and 4, and ``unazca.tester.null_from_decisions`` takes the 50% point when the last levels are repeated on silicon.

Model
-----

``model/unazca_model.sv`` is a real-number model of the analog core. Each stage follows OUT = VCM + G (IN - VCM) - d D + Vos, with the sampling switch's kT/C noise on its input and the detector's input noise brought to its output by the summing node's factor (C1 + C2 + Cx)/C2, and compares IN with its own two thresholds. The model runs with the controller's RTL. Its parameters come from the model bench, which converts the five DC inputs on the transistors and runs a short stage deck, the four comparators on the ladder, an ac run for the summing node's factor and a .noise analysis of the detector at the corner, all in one ngspice process. The detector noise is a .noise estimate.

The SNDR, the agreement, the noise estimate and the parameters come from the model bench in the CI run of commit 1505190, with the stage extracted and the other blocks from their schematics. The model's figures come from the model and its parameters from the transistor runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - source
   * - SNDR, 1013.18 Hz sine from 0.4 to 1.2 V, 4096 codes (at least 54 dB)
     - 57.93 dB, below the 58 dB stretch
     - 60.07 dB
     - 55.94 dB, below the 58 dB stretch
     - model
   * - worst model code less transistor code before trim, five DC inputs (at most 1 LSB)
     - 0.625 LSB
     - 0 LSB
     - 0 LSB
     - model and extracted stage
   * - detector input noise, .noise estimate
     - 241 uV
     - 177 uV
     - 320 uV
     - extracted stage
   * - summing node's factor (C1 + C2 + Cx)/C2
     - 2.125
     - 2.135
     - 2.154
     - extracted stage, ac deck
   * - stage A gain, step, offset
     - 1.99787, 0.49881 V, 63.5 mV
     - 1.99906, 0.49933 V, 49.9 mV
     - 1.99759, 0.49853 V, 71.4 mV
     - extracted stage, the model's stage deck
   * - stage B gain, step, offset
     - 2.00238, 0.50014 V, 63.3 mV
     - 2.00205, 0.50025 V, 49.9 mV
     - 2.00235, 0.49995 V, 71.2 mV
     - extracted stage, the model's stage deck
   * - thresholds THI, TLO of stage A
     - 0.8999, 0.6497 V
     - 0.9017, 0.6505 V
     - 0.9013, 0.6496 V
     - schematic comparators
   * - thresholds THI, TLO of stage B
     - 0.8954, 0.6497 V
     - 0.8999, 0.6506 V
     - 0.8954, 0.6496 V
     - schematic comparators and test gate
   * - sampled kT/C noise on 1 pF
     - 64.4 uV
     - 56.7 uV
     - 70.3 uV
     - kT/C

The one code of difference is at 0.80 V at tt. At 1.19 V the model and the transistors both read 1954 at tt, one code above the 1953 that the convert deck gave at its earlier, coarser step limit. The model meets the transistors with its noise sources at zero, because ngspice's devices are silent in a transient. The SNDR includes both noise sources, and the detector noise in it is a .noise estimate.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - ramp cascode gate on the mirror bias
     - tests/faults/ramp_cascode.patch
     - fire_time at ss_cold, in ``signoff/unazca.toml``
   * - one C1 unit whose top plate is not joined to X in the layout
     - tests/faults/mim_unit.patch
     - LVS and stage gain in ``signoff/zcstage.toml``
   * - a wrong weight in the controller's correction
     - tests/faults/correction_weight.patch
     - logic bench in ``signoff/unazca.toml``
   * - feedback capacitor at 0.45 pF, each C2 unit drawn 7.75 by 6.97 um
     - tests/faults/feedback_cap.patch
     - stage gain of zcstage alone, in ``signoff/zcstage.toml``; the model bench takes the 2.11 gain as its own, and the model's sine fell to 36 to 37 dB with it in the CI run of commit e53ffd6

Plots
-----

The residue transfer of stage A from the model bench at tt in the CI run of commit e53ffd6: the model with its parameters (the model), and the six points of the model's stage deck in that run (extracted stage):

.. image:: datasheet_transfer.png

The model's output spectrum at tt, the 4096 codes of the sine above without the trim frame before them, from the same run (the model):

.. image:: datasheet_spectrum.png

The ramp and the detector at ss_cold for a 1.2 V residue after an idle frame, from the timing deck run once by hand with the corner's sign-off header and a ``wrdata`` line added (extracted stage). It fired 386.36 ns after the clock edge with 42.40 mV of overshoot, the same as the CI runs of 3ad05dd, 0327c1a and e53ffd6:

.. image:: datasheet_firing.png

The drawn stage, from ``scripts/layout_picture.py``:

.. image:: zcstage_layout.png
