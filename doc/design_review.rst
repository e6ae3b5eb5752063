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
     - convert bench (0.41 V and 1.19 V among its inputs) at every corner; the model's SNDR (not built yet)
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
     - .noise estimate of the detector (model bench, not built yet); power bench at tt
   * - R8
     - At a fixed bias current the overshoot grows with temperature, so a trim read once shifts every later reading by 4 to 5 LSB at 85 C.
     - medium
     - The host re-reads the 0.4 V input in every multiplexer scan. The datasheet states this with the drift per degree.
     - ``make crossings`` (not built yet)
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
     - Not fixed yet. The fix is a pair of swap gates in the test path, so that the tester takes each null with the comparator's inputs both ways, gain from the mean of the two and the comparator's offset from their difference, and a testmode run with fixed mismatch seeds.
     - testmode bench at every corner, where ``testmode_gain`` stays open in ``signoff/pending``
   * - S2
     - A search over 50 mV either side of the design residue rejects a good die with 45 mV of overshoot and a comparator offset of +30 mV.
     - medium
     - The search covers 200 mV either side of the design residue in 15 steps, which keeps a resolution of 12 uV.
     - testmode bench; the bracket case in ``tests/test_testmode_bench.py`` with 45 mV of overshoot and 45 mV of comparator offset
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
