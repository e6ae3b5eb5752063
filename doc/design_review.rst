Design review
=============

The plan was reviewed before design work began by readers who had no part in it and read only the requirements and the plan. Each finding below is a failing case worked through the plan, with the fix that the design carries and the bench that covers it. A second set of cases (S1 to S3) came from a later reading of the plan against the test mode. Where the covering run belongs to a part that is not built yet, the table says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - With references at 1.2, 0.8 and 0.4 V the code span equals the input range. Every residue carries a positive overshoot, so inputs above 1.2 V less the overshoot read full scale and a full-scale sine clips.
     - high
     - The bench references are 1.3, 0.8 and 0.3 V. The code step is 0.488 mV and the host reads (DOUT - T) x 5/8 LSB, so any offset within 100 mV converts the whole range.
     - convert bench (0.41 V and 1.19 V among its inputs) at every corner; the model bench's SNDR on a full-scale sine at every corner
   * - R2
     - At a phase edge the sampling stage joins bottom plates that still hold old DAC and output voltages to the amplifying stage's output. The charge shared there can start the top-plate node above VCM, so the detector fires at once.
     - high
     - PRESET holds the output and the joined bottom plates at VSS for 15 ns into the amplify phase, and the ramp starts only then.
     - stage bench figure ``vx_start_mv``, the top-plate node's start below VCM in every amplify phase
   * - R3
     - At ss, 1.62 V and -40 C a standard-threshold switch passing 0.7 to 1.0 V has less gate drive than its threshold with body effect, and its pfet is off as well. The residue is sampled short.
     - high
     - Low-threshold gates alone went from 0.4 to 12 kOhm over 0.3 to 1.3 V at ss_cold, so the bottom-plate, C2, DAC VCM and loop switches are bootstrapped, with a resistance flat within about 10%. The top-plate switch is a low-threshold gate at VCM.
     - residue and stage benches at ss_cold
   * - R4
     - A 4.5 uA ramp assumes 1.25 pF with no parasitics. At ss_cold with cap high the load is about 1.5 pF, the slope falls below 3.1 mV/ns and a 1.2 V residue fires after 400 ns.
     - high
     - The ramp current is sized from the estimated load at ss_cold with cap high, for at least 3.4 mV/ns.
     - timing bench at ss_cold
   * - R5
     - The redundancy is centred on VCM while every residue is shifted by the overshoot. An upper-comparator offset of +45 mV with 60 mV of overshoot drives the loop out of range.
     - medium
     - The ladder puts the thresholds 125 mV either side of 0.775 V (0.90 V and 0.65 V), which tolerates +100 mV and -150 mV of comparator error with 50 mV of overshoot.
     - stage bench with 10 mismatch seeds; convert bench at every corner
   * - R6
     - The tester's null search is the longest run and was missing from the CPU budget.
     - medium
     - HALT shrinks the frame to two cycles and all searches of a corner run in one ngspice process. Every bench reports its CPU time.
     - testmode bench; CPU times in the README
   * - R7
     - A detector budget of 8 uA cannot give 100 uV rms if the preamplifier's noise is set by its current and bandwidth.
     - low
     - The detector budget is 10 uA, on only while a frame runs, with the noise set by the preamplifier's integrating capacitance.
     - .noise estimate of the detector in the model bench at every corner; power bench at tt
   * - R8
     - At a fixed bias current the overshoot grows with temperature, so a trim read once shifts every later reading by 4 to 5 LSB at 85 C.
     - medium
     - The host re-reads the 0.4 V input in every multiplexer scan. The datasheet states this with the drift per degree.
     - ``make crossings`` and ``doc/crossings.rst`` (schematic stage)
   * - R9
     - The first frame after power-up starts with the bootstrapped switch on and its capacitor uncharged, so VIN never reaches stage A and the trim reads wrong.
     - medium
     - The controller holds TRACK low during reset, which keeps the switch off while its capacitor charges. The first frame after reset gives no DRDY and the bench discards it.
     - convert bench from power-up, with the supplies ramped from 0 V, at every corner
   * - R10
     - The older ngspice library's MIM mismatch predicts a gain sigma of 0.13%, which would fail the 0.2% row.
     - none
     - No change. The rows are judged with the kit's combined models, whose MIM mismatch gives a gain sigma of about 0.02% for four 125 fF units per capacitor.
     - stage bench with 10 mismatch seeds at every corner
   * - R11
     - Two inputs shared by all three forced decisions put some residues at 0.3 V and 1.3 V, where the comparator and the ramp run out of range.
     - medium
     - Each forced decision has its own two inputs, chosen so that the residue sits near 0.7 V and 0.9 V (0.50/0.60, 0.75/0.85 and 1.00/1.10 V).
     - testmode bench at every corner
   * - S1
     - A StrongARM's offset changes with its input level, and the tester's gain is a difference of two nulls taken 0.2 V apart in residue, so 0.2 mV of change is 0.1% of gain. A run of the project's strongarm at tt with both inputs at 0.7 V and then at 0.9 V gave a change of 4.6 mV with no mismatch (the offset is -12.6 mV at 0.7 V and -8.0 mV at 0.9 V) and 5.6 to 16.5 mV over twelve mismatch draws. The fit cannot separate this from gain, because every decision uses the same two levels.
     - high
     - The test gate cell carries four low-threshold gates that connect INB and CMPIN to the comparator either way round, chosen by FORCE = 11 at the entry into test mode. The tester takes each null in both orders, gain and offset from the mean of the two and the comparator's offset from half their difference (``unazca.tester.fit_swapped``). Swapping cancels the comparator's own offset and its level dependence but not a difference between the kicks on INB and CMPIN, so stage B's lower comparator is not strobed in test mode and the CMPIN capacitor is resized (D1). On the level bench the swapped mean then moves 0.76, 0.52 and 0.12 mV over three mismatch draws, where one order alone moved 0.65, 1.57 and 0.84 mV before. What is left does not change sign with the order, so it is the part of the kicks that differs between INB and CMPIN. In the testmode bench at tt on the drawn stage, with no mismatch, the comparator's offset from the two orders is 0.01 mV and the procedure's gain is 0.17% off (0.16% in one order), because the test path's offset moves by +0.08, +0.45 and +0.44 mV between the two levels for d = -1, 0 and +1. The hold capacitors of E3 then took out the part of the kick that differed.
     - ``strongarm_levels`` (``comparator_level_shift``, 3 seeds); testmode bench at every corner, after the hold capacitors of E3
   * - S2
     - A search over 50 mV either side of the design residue rejects a good die with 45 mV of overshoot and a comparator offset of +30 mV.
     - medium
     - The first search covers 200 mV either side of the design residue. The first swapped search covers 100 mV either side of the first direct null, which holds twice a comparator offset of 45 mV. Every later search is centred on the null that the earlier ones predict and falls back to the full bracket when its null is not inside. Every search now ends within 24.4 uV (E3).
     - testmode bench; the bracket cases in ``tests/test_testmode_bench.py`` with 45 mV of overshoot and 45 mV of comparator offset
   * - S3
     - With the detector's noise at the residue near 240 uV rms, a single bisection ends near a random decision, so one null carries an error of that order and the gain misses 0.1% on many good dies.
     - medium
     - The tester repeats the conversion about 100 times at each of the last levels and takes the 50% point, which ``unazca.tester.null_from_decisions`` computes. The transient benches are noiseless, so the bench runs the plain bisection.
     - ``tests/test_tester.py`` with seeded noise of 240 uV rms

Review of the first circuit
---------------------------

The first whole converter was read once more, from the specification, the plan and the project's netlists and benches, with short single-block runs at tt. D1, D2 and D6 were shown by simulation and D3 to D5 by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - In test mode the StrongARM's strobe kick lands on CMPIN, which held about 15 fF behind the test gate, while INB sits on stage B's capacitors. In the converter at tt CMPIN dipped 108 and 152 mV at residues of 0.72 and 0.92 V against 15 and 24 mV on INB, and the procedure's gain was 51 to 78% off.
     - high
     - A MIM hold capacitor on CMPIN in the testgate cell, now about 250 fF. With stage B's lower comparator strobed, INB took two kicks and CMPIN one, whose ratio changed with the residue, so the lower comparator is not strobed in test mode. The capacitor was then sized on the level bench for the least change of the swapped null between the two levels: 0.15 mV at tt with no mismatch, where INB dipped 5.6 and 8.4 mV and CMPIN 6.7 and 11.1 mV at 0.72 and 0.92 V. A run with the strobe gated in the cell gave 0.154 mV. The swap gates of S1 take out the comparator's own offset.
     - testmode bench at every corner, after the hold capacitors of E3; ``strongarm_levels``
   * - D2
     - The level bench drove eight comparators from two shared 1 kOhm sources and swept only upward, so it measured its own -12.6 mV and missed the kick of D1.
     - high
     - The bench is rebuilt on the real test path: the test gate cell with its swap gates and capacitor, stage B's loads and switches, both of stage B's comparators strobed through the cell, and a bisection then a sweep up and down at 0.72 and 0.92 V in both input orders. Hysteresis is at most 0.07 mV. Its figure moves by millivolts with how the switches behind INB are modelled, so it ranks fixes and the converter bench judges them.
     - ``strongarm_levels`` (``comparator_level_shift``, 3 seeds), which now runs all three forced decisions and bisects to 25 uV before its sweeps
   * - D3
     - The stated cause of the ff_hot code errors, a loop-gate booster drained during the idle between frames, does not hold: the recharge pfet has no drain-source voltage there and the booster keeps over 1.5 V of drive.
     - high
     - The cause was the time step (D6). The failure note is rewritten.
     - convert bench at ff_hot
   * - D4
     - In normal conversion stage B's upper comparator takes THI onto the same 15 fF node, so the kick moves its threshold on every conversion and eats the margin of R5.
     - medium
     - The CMPIN capacitor of D1. On the level bench the threshold error went from -38.4 mV to +0.69 mV with 125 fF. With the swap gates and about 250 fF it is +7.1 mV (tt, no mismatch), because in conversion INB takes the kicks of both comparators and CMPIN now dips less. That is 7% of the +100 mV margin of R5.
     - ``strongarm_levels`` (``threshold_error_mv``); convert bench at every corner
   * - D5
     - The stage, residue and timing benches drove each phase from PWL sources with one timing for every corner and loaded each stage input with an nfet that was never strobed, so they saw neither the strobe kick nor the idle between frames.
     - medium
     - The benches run the analog core: phasegen from a clock with 1 ns edges through 50 Ohm, mode inputs that change at the controller's edges, both comparator pairs on the ladder taps strobed by phasegen, stage A through the bootstrapped switch, and 14 idle cycles with the bias off before the wake cycle. Stage B decides on its own comparators. At ff_hot the stage gain now reads 0.216% on the schematic, where the PWL bench read 0.116%.
     - stage, residue and timing benches at every corner, with halved-step runs
   * - D6
     - The converter's codes depended on the time step. At ff_hot with a 50 ns step limit, stage A's detector latch flipped within one 0.76 ns step after a 7.6 ns step, 27 mV short of the crossing, and the frame read 605 instead of about 695.
     - high
     - The detector's output node has no feedback and one solution, and a NAND latch holds the fire. The overshoot also depended on the step at trtol 7 (22.3 to 30.5 mV between 2 and 0.25 ns) and is settled there at 0.5 ns, so the convert and testmode benches hold 0.5 ns while a ramp runs at trtol 7. The stage benches run at reltol 1e-5 with a 2.5 ns limit.
     - convert bench at ff_hot with the step limit 2 ns and 1 ns, and at tt with 1, 0.5 and 0.25 ns on the ramps; the stage benches at 2.5 and 1.25 ns

Review of the drawn stage
-------------------------

The converter with its stage drawn was read once more, from the specification, the plan, the netlists, the layout script and the benches, with short runs of the sign-off's own decks at tt and ss_cold and one .noise run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - Simulation cost. ``make check`` took 106 minutes on 8 cores and about 611 CPU minutes, near CI's 120, and the model's agreement was kept out of CI for time. The stage bench at tt took 24,459 time points, a quarter of them in the idle frame at the 2.5 ns step limit, and every residue needs reltol 1e-5 and a step limit while its ramp runs.
     - high
     - The stage, residue and timing decks are written by hand and hold their 2.5 ns step limit only from 100 ns before a stage amplifies until 100 ns after, pausing the transient and resuming with the nostepsizelimit flag changed; the stage bench went from 25,300 to 18,200 time points at tt and timing from 13,286 to 7,599. The convert deck holds its 2 ns limit only from cycle 1 to the middle of cycle 5 of each frame, which took 585 s at tt against 748 s for a 124 us run with the limit throughout (since replaced, E8). The drawn stage is signed on a short bench of its own (E2), and the feedback-capacitor fault moved there from the model bench, so no fault reruns the model. The model bench runs its five conversions in CI. The Makefile runs both configurations on all the machine's cores (E8). The edges that start a measurement still cost most of the time points, so the CPU budgets are not all met, and ``ci_time`` stays open with the final run's figures.
     - README's CPU table from the final CI run; the convergence table (each changed bench at half the step limit and at reltol a decade tighter); ``ci_time`` in ``signoff/pending``
   * - E2
     - The drawn stage's own row was judged on the schematic, because its configuration ran the whole core's stage bench, whose other blocks are not drawn.
     - high
     - ``benches/zcstage_alone.sp`` runs zcstage alone: its two stages in their loop, phases from ideal sources with phasegen's edge spacing at each corner, the bias from ideal currents into biasgen's diodes, and each stage input loaded by two StrongARM input gates. zcstage is the configuration's only listed cell, and the feedback-capacitor fault is aimed at this bench.
     - ``signoff/zcstage.toml`` (``stage_gain`` on the extracted stage at three corners, ``feedback_cap`` and ``mim_unit`` faults)
   * - E3
     - Test-mode gain 0.196% (tt) and 0.534% (ss_cold). The test comparator strobed while stage B's sampling and loop gates still conducted, so the kick on INB passed through stage A's capacitors to the forced decision's DAC leg while the kick on CMPIN met a plain capacitor, and the swap gates carried both kick currents through level-dependent, mismatched resistance.
     - high
     - In test mode the test gate holds both comparator inputs on equal MIM capacitors of about 250 fF behind equal small low-threshold gates, one pair for each input order so that the swap lies ahead of the hold, which open as STROBE_B rises, and it strobes the comparator a dlygate4sd3_1 later (0.53 ns at tt). The kick lands on the two capacitors alike. Cross-coupled neutralising devices were not used, because they cancel only the differential part of the kick. In conversion the old gates carry INB and THI, and stage B's upper threshold without mismatch moved from 7.088 to 7.087 mV on the level bench. Every search now ends within 24.4 uV. On the level bench the swapped null moves 0.007, 0.008 and 0.059 mV over three mismatch draws, and one order alone 0.89 to 2.71 mV, so the swap stays.
     - ``strongarm_levels`` (``comparator_level_shift``, three seeds, all three forced decisions); testmode bench at every corner
   * - E4
     - Margins eaten by the layout: at ss_cold the extracted stage fires at 386.4 ns of 400 with 42.4 mV of overshoot of 50, and the offset at ff_hot is 70.9 of 80 mV. The crossings were not rerun on the drawn stage, and the strip comes from a row placer and channel router with long detector wires and an unshielded summing node.
     - high
     - Open. The hand floorplan is the next revision's work. ``make crossings`` now runs on the drawn stage's extraction.
     - timing bench at ss_cold; ``make crossings`` (``doc/crossings.rst``)
   * - E5
     - Leaving test mode, CMPIN's capacitor still at VTEST joins THI, which settles through about 446 kOhm of ladder, and the frame that starts then was reported.
     - medium
     - Test mode clears the controller's primed flag, so the frame that starts as HALT falls gives no DRDY, and the frame after it is reported.
     - ``benches/logic/unazca_reset_tb.sv`` (``logic_bench``) and ``unazca_ctrl_tb.sv``; ``make exit`` (``benches/convert_exit.sp``, VTEST parked at 0 V and at VDD)
   * - E6
     - Detector noise 241 uV rms at tt against the plan's 100 uV, with a noise band set only by parasitics, and the model referred the detector's noise by the stage gain rather than the summing node's factor (C1 + C2 + Cx)/C2.
     - medium
     - The model now takes the factor from an ac deck at each corner (2.125 at tt on the drawn stage) and applies it to the detector noise, which stays a .noise estimate. The noise itself is open (``noise_estimate`` in ``signoff/pending``) and goes with the next revision's detector.
     - model bench at every corner (``feedback_a``, ``feedback_b``, ``noise_estimate_uv``, ``sndr``)
   * - E7
     - Neither document said that at sf, 1.62 V, -40 C stage A's detector fires as its ramp starts, or that test mode's G and O lie below the converting stage's.
     - low
     - Both documents now say so.
     - README and datasheet
   * - E8
     - CI time on a slower machine. The CI run of af30867 took 155 minutes on 8 cores, and the next was stopped at CI's 120 minutes. Signoff starts runs in the order of the rows, so the testmode runs started about 50 minutes in, and at the trtol of 1 that ngspice sets under d_cosim each phase edge cost about 900 time points.
     - high
     - The convert and testmode decks run at trtol 7 with a 0.5 ns limit only while a ramp runs, the stage decks hold their limit until 20 ns after each fire, the tester's later brackets are narrower, the power deck averages one frame, and both configurations share all the cores. The converged convert deck reads codes_typical at 1.3 LSB at tt, which is pending. The testmode and model benches keep ngspice's stderr in a file of its own, since its pause notes cut a result line in the CI run of 1505190.
     - README's CPU table from the final CI run; convert at tt at 1, 0.5 and 0.25 ns; the testmode deck's first two searches at 0.5 and 0.25 ns and at reltol 1e-5
