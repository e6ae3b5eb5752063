# UNAZCA

UNAZCA is a 10-bit, 50 kS/s zero-crossing-based cyclic ADC on SKY130 for the diagnostics monitor of an optical-transceiver controller. It converts the muxed laser bias, received power, temperature and supply readings over a single-ended range of 0.4 to 1.2 V (LSB 0.78 mV) and draws under 40 uW.

Two identical 1.5-bit multiplying stages pass the residue back and forth. In each stage a zero-crossing detector and a charging current source take the place of the op-amp: a cascoded pfet_01v8 source ramps the output at about 4 mV/ns (4.0 mV/ns at ss_cold, sized for at least 3.4 mV/ns there), and a detector made of a preamplifier and a regenerative latch steers the current away when the summing node crosses VCM. The mid-rail switches inside a stage are bootstrapped, because low-threshold gates alone lose their drive at ss, 1.62 V and -40 C. Everything else is plain: a bootstrapped bottom-plate input switch, two StrongARM comparators per stage on a res_high_po ladder, a bias mirror fed by a 1 uA bench current, a phase generator of kit standard cells and a SystemVerilog controller. The multiplying stage is drawn in Magic, and every bench simulates its extracted netlist.

![block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/block_diagram.py`.

## Results

The stage is drawn, and the converter's rows are judged with its extracted netlist. The figures below come from the CI run of commit 1505190 (`.ci/run` in a fresh clone under /tmp with an empty HOME, run in the working session), unless the source column names another run. Up to three runs of the convergence table ran beside it in its first 16 minutes, and two in its last 40. `make check` took 6790 s and failed. The converter's last line was

    SIGNOFF FAIL unazca (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

and the drawn stage's

    SIGNOFF PASS zcstage: 5 passed; not applicable: lock, lef, rebuilt, goals

The clone had no locked files beside it, so the lock check had nothing to compare there. The testmode rows gave no figure at tt and ff_hot. The testmode bench wrote ngspice's stdout and stderr to one file, ngspice writes a note to stderr at every pause, and with the new deck's five pauses a cycle such a note cut the result line of search 2 at both corners, so the bench failed as it must. The bench and the model bench now write stderr to a file of their own. This fix came after the CI run, so CI has not run it, and a hand run of the testmode bench's first search at tt is recorded under the convergence table. Apart from the testmode rows, the converter's configuration is open and not signed off, because codes_typical reads 1.3 LSB at tt against 1 LSB now that the convert deck's step limit has converged, and the row stands in `signoff/pending` (see the design failures). Only SIGNOFF PASS is signed off. `signoff/pending` also lists the open items that no locked row judges: the detector noise against its budget, CI time and the hand floorplan. `doc/datasheet.rst` gives the same figures as a datasheet.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| codes_typical, worst code error after trim | 1 LSB at tt | 1.300 LSB, missed and pending | | | extracted stage, convert |
| codes, worst code error after trim | 2 LSB | 1.300 LSB | 0.750 LSB | 1.300 LSB | extracted stage, convert |
| offset before trim | 80 mV | 63.1 mV | 49.4 mV | 70.9 mV | extracted stage, convert |
| stage gain error, worse stage | 0.2% | 0.085 to 0.148% in 10 seeds | 0.056 to 0.181% in 10 seeds | 0.076 to 0.137% in 10 seeds | extracted stage, stage |
| stage gain error, drawn stage alone, no mismatch | 0.2% | 0.023% | 0.012% | 0.064% | extracted stage, `signoff/zcstage.toml` |
| residue nonlinearity | 0.5 mV | 0.131 mV | 0.074 mV | 0.136 mV | extracted stage, residue |
| detector firing for a 1.2 V residue | 400 ns at ss_cold | | 386.06 ns | | extracted stage, timing |
| overshoot | 50 mV at ss_cold | | 42.423 mV | | extracted stage, timing |
| testmode gain | 0.1% | no figure (a cut log line) | 0.0040% | no figure (a cut log line) | extracted stage, testmode |
| testmode offset | 2 mV | no figure (a cut log line) | 0.010 mV | no figure (a cut log line) | extracted stage, testmode |
| test comparator's level shift, 3 seeds, worst of three forced decisions | 0.2 mV | 0.007, 0.008 and 0.059 mV | | | strongarm_levels |
| power at 50 kS/s | 40 uW at tt | 31.03 uW over one frame at reltol 1e-5 (37.3 uW in the CI run of c5e2c6f, at reltol 1e-3 over uneven frames) | | | extracted stage, power with the gate-level controller |
| model SNDR, 1013 Hz full-scale sine | 54 dB | 57.93 dB, below the 58 dB stretch | 60.07 dB | 55.94 dB, below the 58 dB stretch | model, model bench |
| model against transistors before trim, five DC inputs | 1 LSB | 0.625 LSB | 0 LSB | 0 LSB | model and extracted stage, model bench |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus, logic |
| controller flow: violations | 0 | 0 | | | sky130hd, flow |
| controller flow: worst slack, slow and fast with a 5% derate | 0 ns | 0.301 ns (slow), 0.161 ns (fast) | | | sky130hd, flow |
| zcstage alone: DRC, LVS | zero errors, match | clean, match | | | layout, `signoff/zcstage.toml` |
| planted faults | caught | ramp_cascode and correction_weight in `signoff/unazca.toml`, feedback_cap and mim_unit in `signoff/zcstage.toml` | | | sign-off fault checks |

The columns are the sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Skewed process corners are outside the conditions that the sign-off and `make crossings` cover. At sf, 1.62 V and -40 C the converter fails in hand runs outside CI, because stage A's detector can fire as its ramp starts. There stage B begins to sample OUTA only after stage A's preset has ended, since slow nfets with fast pfets bring the phase generator's falling-edge and rising-edge chains together, and B's held charge lifts the summing node above VCM before the ramp starts.

Leaving test mode (`make exit` at tt on commit 924bde0, extracted stage, before the test gate's hold capacitors), the frames that started as HALT fell left DOUT at the code before them, and the next reported codes were 1297 at 0.87 V after VTEST at 0 V and 1461 at 0.95 V after VTEST at VDD, with the trim code at 334, within 0.375 LSB of ideal.

The flow's slow corner is the worse of ss_n40C_1v60 and ss_100C_1v60, and its fast corner the worse of ff_n40C_1v95 and ff_100C_1v95, because the kit has no 1.98 V Liberty. Hold binds at both. The parasitics are the flow's SPEF from its single nominal RC set.

The stage gain of zcstage alone is about a fifth of the core's stage bench figure at the same corner without mismatch (0.119% at tt in the CI run of e53ffd6), so most of the core's figure comes from the blocks around the stage: the bootstrapped switch, the comparators' strobe kick and the phase generator's timing. The power bench's figure in the CI run, 37.3 uW against 33.1 uW in that of e53ffd6, was not a clean measurement. Its gate-level controller did not keep 20-cycle frames at transistor level at the deck's reltol of 1e-3: in reruns of the CI run's power deck at tt with BIAS_EN, RUNA, TRACK and DRDY saved, frames started at 5, 25, 33 and 53 us at reltol 1e-4, the controller alone restarted its frames after 12 and 19 cycles at 1e-3, and near-equal circuits read 21.2 to 37.3 uW at 1e-3. At reltol 1e-5 every frame took its 20 cycles, DRDY came at 31 and 51 us, and the deck read 31.0 uW (30.45 uW from VDD, 0.55 uW from the references, 0.02 uW at the clock pin) in 1244 s. The power deck now runs at reltol 1e-5, and the CI run of af30867 read 31.02 uW with it. At half its 50 ns step limit the frames kept their 20 cycles and the deck read 31.02 uW again (1324 s). At reltol 1e-6 the frames were the same and the deck read 31.00 uW (2653 s).

The drawn stage first read its gain 0.5 to 0.8% low. The cause was the top-plate switch opening late on the drawn wiring of its two minimum SAMPE inverters, which are now three times minimum (see the design failures). On the schematic stage the earlier benches gave codes within 0.5 LSB at ff_hot with the step limit at 2 ns and at 1 ns, a firing time of 355.1 ns with 17.8 mV of overshoot at ss_cold, and a stage gain error of 0.125% at tt without mismatch.

## Use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles the controller, and converts the five DC inputs at typical on the whole converter, printing each frame's code, the code errors after trim and the offset |
| `make check` | what CI runs: the Python tests, then `signoff run` on `signoff/unazca.toml` (every row of the specification at every corner) and, beside it, on `signoff/zcstage.toml` (the drawn stage alone: DRC, LVS and stage gain), whose output is printed after the converter's |

Longer runs are make targets outside CI:

| command | what it does |
|---|---|
| `make model MODEL_CORNER=tt` | the model bench at one corner (tt, ss_cold or ff_hot), as CI runs it: the model's parameters from the block runs, its codes against the transistors' on the five DC inputs, and its SNDR |
| `make exit` | the whole converter at tt leaving test mode with VTEST parked at 0 V and at VDD (`benches/convert_exit.sp`), with the first reported code after each exit |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to `doc/crossings.rst` |
| `make flow` | the controller's OpenROAD flow alone, as the flow bench runs it |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. It judges every row of the specification table. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row, part and planted fault that is not met or not built yet.

The other tools are those of the machine: ngspice 45 with XSPICE d_cosim, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts, KLayout, and Python 3 with NumPy, matplotlib and pytest (`make` installs the Python package `unazca` and its test dependencies with pip).

## Conversion

The 1 MHz clock is split into two phases of 500 ns. While CLK is high stage A amplifies and stage B samples the output of A, and while CLK is low the roles swap. A frame is 20 clock cycles. Stage A tracks VIN through the bootstrapped switch from the second half of cycle 5 until the end of cycle 0, samples, and then the stages give d1 to d10 over cycles 1 to 5. The controller adds the decisions as

    DOUT = 1024 + sum of d_i 2^(10-i)

so the code step is 1.0 V/2048 = 0.488 mV. Every residue carries the same positive overshoot, which refers to the input as about one overshoot of offset. The host converts the 0.4 V input of the monitor multiplexer, stores that DOUT as T, and reads the 10-bit code as (DOUT - T) x 5/8. Gain is never trimmed. The overshoot drifts with temperature, so the host re-reads T in every multiplexer scan.

## Test mode

Production test measures stage A's gain and offset as loaded in test mode, through stage B's upper comparator. In test mode stage A's output also carries the test path as it ramps, so both lie below the gain and offset with which the stage converts. While HALT is high every frame is one clock cycle: stage A samples VIN while CLK is low and amplifies with d1 forced by FORCE while CLK is high, and stage B samples that residue and strobes its upper comparator at the falling edge. The test gate then puts VTEST (CMPIN, held on about 250 fF) in place of the THI tap, and stage B's lower comparator is not strobed. In test mode the gate also holds both comparator inputs on equal MIM capacitors of about 250 fF, behind equal small gates that open as STROBE_B rises, and strobes the comparator one delay cell later (0.53 ns at tt). The strobe kick then lands on two equal held capacitors, whatever network stands behind INB for the forced decision. TDEC shows the decision at the next rising edge, high when the residue lies above VTEST.

The comparator's inputs can be swapped. FORCE = 11 at the rising edge that enters test mode connects VTEST to the comparator's positive input and the residue to its negative one, and any other FORCE code keeps the direct order. The order holds until HALT falls, so to change it the tester drops HALT for one cycle and raises it again with FORCE at 11, then sets FORCE to the decision that it wants. TDEC keeps its sense in both orders because the controller inverts HIB while the inputs are swapped.

| step | tester action |
|---|---|
| 1 | enter test mode in the direct order and, for each forced decision, find the null of VTEST at two inputs (0.50 and 0.60 V for d = -1, 0.75 and 0.85 V for 0, 1.00 and 1.10 V for +1), which put the residue near 0.72 and 0.92 V |
| 2 | re-enter test mode in the swapped order and find the same six nulls |
| 3 | fit residue = VCM + G (VIN - VCM) - d D + O to the mean of the two nulls at each input, which gives gain G, step D and offset O without the comparator's offset. G and O are stage A's gain and offset as loaded in test mode |
| 4 | take half the difference of the two nulls (direct less swapped) as the comparator's offset |

`unazca.tester.fit_swapped` does steps 3 and 4. The swap cancels the comparator's own offset, which with mismatch still moves by 0.9 to 2.7 mV between the two residue levels in one order alone. The testmode bench holds the procedure's gain against a fit of the residues probed at OUTA in the same run, and the procedure's offset against the direct offset plus the test path's offset, read at the d = 0 inputs as the null less the probed residue. A bisection needs one conversion for each halving, and every search ends within 24.4 uV (`unazca.tester.steps_for`). The first search spans 200 mV either side of the design residue in 14 steps, and later searches are centred on what the nulls found so far predict, 99 steps in all. Each swapped search after the first two adds the shift that the swap gave at the same residue level. Because a residue carries detector noise, a tester repeats the conversion at each of the last levels and takes the 50% point (`unazca.tester.null_from_decisions`).

Leaving test mode, CMPIN's capacitor still holds VTEST when it joins THI, which settles through the ladder. The frame that starts as HALT falls is therefore not reported, and the one after it is.

## Pins

| pin | use |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| VIN | 0.4 to 1.2 V, from the monitor multiplexer |
| VREFP, VCM, VREFN | 1.3, 0.8 and 0.3 V from the bench |
| IBIAS | 1 uA drawn by the bench from an on-chip pfet diode |
| CLK, RST_N | 1 MHz clock, reset active low |
| DOUT[10:0], DRDY | code in steps of 0.488 mV, one-cycle strobe with each new code, none for the first frame after reset or after test mode |
| HALT | test mode: each frame is one cycle, stage A's residue goes to stage B only, and the test gate is on |
| FORCE[1:0] | 00 free, 01 forces d1 = -1, 10 forces 0, 11 forces +1; 11 at the edge that enters test mode also swaps the test comparator's inputs |
| VTEST, TDEC | analog test pin and the decision of stage B's upper comparator, which it reaches in test mode |

## Blocks

| block | file | ports |
|---|---|---|
| zcstage | xschem/zcstage.sch | IN LOOP OUT VCM VREFP VREFN SAMPE SAMP AMP PRESET RAMP LOOPEN HI LO FRC FHI FLO VBP VBPC VBN VDD VSS |
| strongarm | xschem/strongarm.sch | INP INN CLK OUT OUTB VDD VSS |
| bootsw | xschem/bootsw.sch | VIN OUT ON VDD VSS |
| refladder | xschem/refladder.sch | VREFP VREFN THI TLO VSS |
| biasgen | xschem/biasgen.sch | IBIAS EN VBP VBPC VBN VDD VSS |
| phasegen | xschem/phasegen.sch | CLK RUNA RUNB TRACK, SAMPE SAMP AMP PRESET RAMP STROBE LOOPEN for A and for B, BOOT VDD VSS |
| testgate | xschem/testgate.sch | VTEST TAP INB TEST SWAP STROBE CMPIN INP INN STROBEH STROBEL VDD VSS |
| unazca_core | spice/unazca_core.spice | analog top with estimated wire loads |
| unazca | spice/unazca.spice | the chip pins above, with the controller through d_cosim |
| unazca_ctrl | rtl/unazca_ctrl.sv | CLK RST_N HALT FORCE HIA LOA HIB LOB, BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP DOUT DRDY TDEC |
| unazca_core_model | model/unazca_model.sv | CLK BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP VIN VTEST, HIA LOA HIB LOB |

The schematics are typed out by `xschem/stage_cells.py` (zcstage, biasgen) and `xschem/periph_schematics.py` (the other leaf cells), so the `.sch` files are generated and the scripts are their source. The gate-level controller `spice/unazca_ctrl_gates.spice` is generated by `scripts/synth_ctrl.py` from the RTL with Yosys and the kit's sky130_fd_sc_hd cells. It is simulated at transistor level in the power bench, and every other bench runs the RTL through d_cosim, whose outputs reach the switches through transistor buffers. Wire loads between the blocks in the core are estimates, written as plain capacitors. The stage carries no estimated load of its own, since its wiring comes from the extraction.

## Layout

![zcstage layout](doc/zcstage_layout.png)

`layout/zcstage.tcl` draws zcstage in Magic from the kit's device generators, reading the sizes and connections from the schematic netlist, and `make layout` writes `build/layout/zcstage.gds`. C1 and C2 are eight 125 fF units, ABBA over BAAB, inside a ring of 16 dummies, the four boosters are one subcell placed four times, and the detector's input pair is interdigitated with matched load resistors. The stage is 714 by 104 um, in two rows on either side of one wiring channel: the capacitor array stands over its sampling switches and DAC legs, and the detector is a compact block that starts where X leaves the array (see `doc/layout.rst`). The picture is drawn by `scripts/layout_picture.py`.

## Benches

| bench | file | what it runs | figures |
|---|---|---|---|
| convert | benches/convert.sp | whole converter from power-up with the supplies ramped from 0 V, a discarded first frame, the trim frame at 0.4 V, then 0.41, 0.60, 0.80, 1.00 and 1.19 V | code_error_lsb, offset_mv |
| stage | benches/stage.sp | the analog core after an idle frame, stage A at two inputs for each forced decision and stage B deciding on its own comparators | gain_error_pct, vx_start_mv |
| stage (drawn stage alone) | benches/zcstage_alone.sp | zcstage alone for `signoff/zcstage.toml`: stages A and B in their loop, phases from ideal sources with phasegen's edge spacing at each corner, the bias from ideal currents into biasgen's diodes, each stage input loaded by two StrongARM input gates; six frames of two cycles, stage A fitted on its input samples and stage B on its loop samples | gain_error_pct |
| residue | benches/residue.sp | the analog core, one stage over 0.8 V of output | inl_mv |
| timing | benches/timing.sp | the analog core, a 1.2 V residue | fire_ns, overshoot_mv |
| power | benches/power.sp | whole converter with the gate-level controller, the frame after the first | total_uw |
| testmode | python/unazca/testmode_bench.py | the tester's bisection on VTEST at six inputs and three forced decisions in both input orders, and the residues probed at OUTA, in one ngspice process | gain_error_pct, offset_error_mv |
| strongarm_levels | benches/blocks/strongarm_levels.sp | stage B's upper comparator on its real input path through the test gate cell, at each of the three forced decisions, nulls at residues of 0.72 and 0.92 V found by bisection to 25 uV and then swept both ways in both input orders | level_shift_mv, threshold_error_mv |
| logic | python/unazca/logic_bench.py | the controller's self-checking bench and reset test in Icarus around the real-number model, no corners | failures, reset_unknowns |
| flow | python/unazca/flow_bench.py | the kit's stock OpenROAD flow on sky130hd for the controller (`flow/config.mk`, `flow/constraints.sdc`), routed and finished, KLayout DRC of its GDS, then OpenSTA on the routed netlist with the flow's SPEF, one Liberty at a time with a 5% derate, no corners | violations, slack_slow_ns, slack_fast_ns |
| model | python/unazca/model_bench.py | the convert deck, the model's own stage deck, the comparator, feedback and noise decks in one ngspice process, then the real-number model on the five DC inputs and on a full-scale sine | sndr_db, code_mismatch_lsb, noise_estimate_uv |
| convert_exit (`make exit`) | benches/convert_exit.sp | whole converter from power-up, the trim frame, then test mode with VTEST at 0 V and at VDD, each left for an unreported frame and a reported one at 0.87 and 0.95 V | code_error_lsb, offset_mv |

The stage, residue and timing decks and the model's stage deck are written by hand, with their measurements in .control loops. They run the analog core from a 1 MHz clock through the phase generator, with the controller's mode inputs as sources that change at the controller's clock edges, and load each stage input with its real comparator pair. Benches feed VIN through 1 kOhm, each reference through 100 Ohm with 100 pF at the pin, CLK with 1 ns edges through 50 Ohm, and IBIAS as 1 uA with 10 MOhm and 1 pF. Every ngspice run uses one thread and saves only the nodes that it measures. Short benches of the leaf cells are in benches/blocks/.

The convert and testmode decks run at reltol 1e-4 and trtol 7 and hold a 0.5 ns step limit only while a ramp runs. ngspice sets trtol to 1 wherever XSPICE devices are present, and there each phase edge cost about 900 time points, while at trtol 7 the overshoot is settled only at 0.5 ns (see the design failures). The convert deck holds the limit from the rise of either stage's ON signal to its fall at the fire or at the end of the phase. The testmode deck holds it from 5 ns before each rising edge until 20 ns after stage A's detector fires, and again from 10 ns before the falling edge until 50 ns after, around the test comparator's strobe. Stage B's ramp, which in test mode runs while stage A tracks, reads into no decision and has no limit. The exit deck of `make exit` keeps trtol 1 and a 2 ns limit from cycle 1 to the middle of cycle 5 of every frame. The stage, residue and timing benches run at reltol 1e-5 with a 2.5 ns step limit, and the stage bench at trtol 20. The residue and timing decks hold the limit from 100 ns before a stage amplifies until 100 ns after. The stage deck and the bench of zcstage alone hold it from 5 ns before each clock edge that starts an amplify phase until 20 ns after that stage's detector has fired, watched on its FIRE node, or 470 ns into the phase if it has not. The transient pauses at each window's edge (`stop when`) and resumes with ngspice's nostepsizelimit flag changed, which every resume reads again, and elsewhere the truncation error alone sets the step. Timed pauses lie 0.37 ns off the grid of source corners, because limited steps that met a corner exactly once stepped over a 1 ns edge. reltol cannot change at a pause, so it holds for the whole run. Every simulation bypasses devices whose terminal voltages have not moved (ngspice's bypass option), which cut the stage bench's device evaluation by 30%. A reltol of 1e-4 in the stage bench moved the schematic stage's gain error from 0.125 to 2.08%, so those benches keep 1e-5.

The benches that this revision changed were run again at half the step limit and at reltol one decade tighter, one bench at one corner, on the drawn stage, through `signoff sim` with a copy of the configuration that differs only in its name and, for the reltol runs, its option line. The stage benches' runs were made without mismatch, because `signoff sim` runs no single sample. Rows that this revision did not change keep the runs of earlier revisions.

| bench | corner | at the sign-off settings | step limit halved | reltol a decade tighter |
|---|---|---|---|---|
| convert | tt | codes 334, 355, 744, 1153, 1564, 1954 (0.5 ns on the ramps, trtol 7, reltol 1e-4; 1364 s, 59,612 time points) | the same codes at 0.25 ns (1605 s), residues within 0.04 LSB at the input; at 1 ns frame 6 read 1953 (1134 s) | at 1 ns and 1e-5 the codes of 1 ns and 1e-4, residues within 0.062 LSB (2301 s); 0.5 ns at 1e-5 not run |
| convert | ss_cold, ff_hot | 0.750 and 1.300 LSB, offsets 49.4 and 70.9 mV (1472 s and 1301 s), the codes of the CI run of e53ffd6, which held a 2 ns limit throughout at trtol 1 | | |
| stage | tt, no mismatch | 0.1159% (2.5 ns until each fire, reltol 1e-5; 0.1143% with the old 1.2 us windows) | 0.1105% | 0.1126% at 1e-6 |
| stage | ss_cold, ff_hot, no mismatch | 0.1204% and 0.0972% (0.1104% and 0.0967% with the old windows, the six gains within 0.0115%) | | |
| stage, drawn stage alone | tt | 0.0227% (2.5 ns until each fire; 0.0214% with the limit throughout) | 0.0331% | 0.0202% |
| stage, drawn stage alone | ss_cold, ff_hot | 0.0119%, 0.0635% | | |
| residue | tt | 0.1309 mV | 0.1204 mV | 0.1278 mV |
| timing | ss_cold | 386.36 ns, 42.396 mV | 386.36 ns, 42.379 mV | 386.36 ns, 42.374 mV |
| testmode | tt, first two searches | nulls 0.756658 and 0.956328 V, the pair's gain 1.99670 against 1.99605 from the probed residues (0.5 ns on stage A's ramp and the strobe, trtol 7; 908 s, 43,044 time points) | the same nulls at 0.25 ns, residues within 41 uV (1127 s) | nulls 49 and 122 uV lower at 1e-5, the pair's gain 0.037% lower and its residues' gain 0.005% higher (1816 s) |
| strongarm_levels | tt, 3 seeds | 0.007, 0.008 and 0.059 mV | 0.014, 0.010 and 0.049 mV | |
| model | tt | 57.923 dB and 0.625 LSB | 57.917 dB and 0.625 LSB (`MODEL_STEP_SCALE=0.5`) | 57.880 dB and 0.625 LSB, the converter at 1e-5 and the stage deck at 1e-6 |
| power | tt | 31.03 uW over frame 1 and 31.01 uW over frame 2 at reltol 1e-5 and a 50 ns limit (the two-frame deck, 2959 s under load) | 31.02 uW over both frames at 25 ns (1324 s) | 31.00 uW over both frames at 1e-6 (2653 s) |

After the CI run, the testmode bench with ngspice's stderr in a file of its own ran its first search at tt through `signoff sim`. Its result line was whole, the null lay between 0.756646 and 0.756670 V as in the runs above, no stop was missed, and it took 710.8 s. The testmode bench's nulls reproduce to about two bisection steps (49 uV), so its gain figure moves by a few hundredths of a percent between runs that differ only in reltol, against a limit of 0.1%. The gains of the stage benches resolve to about 0.01 to 0.02%, and the new stage decks agree with the old ones within 0.0115% at each corner. The convert deck at 0.5 ns and reltol 1e-5, the stage bench with mismatch at half step or tighter reltol, the testmode bench at ss_cold and ff_hot at half step or tighter reltol, the model bench at half step, and the level bench at a tighter reltol were not run.

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the sign-off corners leave out (ss at 1.62 V and -40 C, ff at 1.62 V and 85 C, and the passives against the transistors), and the whole converter at tt from -40 to 85 C with a trim taken at 27 C. It writes `doc/crossings.rst`, a generated file, from `signoff/crossings.toml`.

CPU time of one run, one thread each, from the analysis time in the run logs of the CI run of commit 1505190, with eight converter runs and the stage's configuration sharing the 8 cores:

| bench | simulated time | CPU minutes per run | runs | CPU minutes | budget per run |
|---|---|---|---|---|---|
| convert | 136 us | 26.1 (tt), 28.9 (ss_cold), 25.6 (ff_hot) | 3 | 80.6 | 15 |
| stage, per sample | 27.5 us | 6.0 to 8.2 | 30 | 212.5 | 3 |
| stage, drawn stage alone | 13 us | 3.3 (tt), 3.6 (ss_cold), 3.4 (ff_hot) | 3 | 10.3 | 2 |
| testmode | 99 bisection steps, 112 us | 59.0 (tt), 61.8 (ss_cold), 57.1 (ff_hot) | 3 | 177.9 | 20 |
| model, with its five conversions | 136 us, 14.5 us and short runs | 30.7 (tt), 34.8 (ss_cold), 30.7 (ff_hot) | 3 | 96.2 | 20 |
| residue | 33 us | 12.7 (tt), 13.8 (ss_cold), 12.3 (ff_hot) | 3 | 38.8 | 3 |
| timing | 17 us | 3.2 (ss_cold) | 1 | 3.2 | 1 |
| power | 45 us | 34.7 (tt) at reltol 1e-5 | 1 | 34.7 | 10 |
| strongarm_levels, per sample | | 5.4 to 7.0 | 3 | 18.2 | |
| flow | | about 2, OpenROAD and OpenSTA | 1 | 2 | |
| logic | | seconds, Icarus | 1 | 0 | |
| total | | | | 687 | |

`make check` took 6790 s, against 9279 s in the CI run of af30867 on the same kind of machine, where the same decks had taken 1.8 to 3.9 times as long per run as in the CI run of c5e2c6f. The convert deck took a quarter less CPU than there, the model bench a fifth less, and the power deck a quarter less, while the stage, residue and level runs took about a fifth more with eight converter runs on the 8 cores in place of seven. The signoff command dispatches runs in the order of the specification's rows, so the three testmode runs started 40 to 49 minutes in, after every stage and model run, and the run ended 113 minutes in with most cores idle behind them. That is too close to CI's 120 minutes, every bench misses its budget, and two cores would need about 345 minutes, so `ci_time` stays in `signoff/pending`. In the testmode deck each cycle still costs about 1,400 time points, and in the stage bench the edges that start a measurement cost about 1,900 of the 2,270 points of each pair, because the phase generator, the switch drivers and the comparators switch in sequence with sharp edges at reltol 1e-5, which cannot change at a pause.

## Model

`model/unazca_model.sv` is a real-number model of the analog core, written as plain modules with real variables. Each stage holds

    OUT = VCM + G (IN + n_sample - VCM) - d D + Vos + F n_detector

where n_sample is the sampling switch's kT/C noise on 1 pF and n_detector the detector's input noise, which sits on the summing node and so reaches the output through F = (C1 + C2 + Cx)/C2 rather than G, both drawn from `$dist_normal` with a fixed seed. The step for d = -1 is scaled by (VCM - VREFN)/(VREFP - VCM). Each stage compares its input with its own two thresholds, and its comparators hold their decision until the next strobe, as the StrongARM's output latch does. In test mode stage A takes the forced decision and stage B's upper comparator compares with VTEST. `model/unazca_model_run.sv` runs the model with the controller's RTL at 1 MHz, reads one input voltage per frame from `+inputs=FILE` and writes one DOUT per reported frame to `+codes=FILE`. Every value comes from the parameter file named by `+params=FILE`, one `name value` a line, and a missing, repeated or unparsed name stops the run.

| parameter | meaning | from |
|---|---|---|
| vrefp, vcm, vrefn | references | the benches' sources |
| gain_a, step_a, offset_a, and the same for b | G, D and Vos of each stage | a fit of OUT = VCM + G (IN - VCM) - d D + Vos to the six points of that stage in the model's stage deck |
| thi_a, tlo_a, thi_b, tlo_b | comparator thresholds at the stage input | the four comparators on the ladder, each input ramped by 0.5 mV a strobe across its tap |
| feedback_a, feedback_b | F, the summing node's factor | an ac deck: the stage idle with its bottom plates held, a step on C2's bottom plate against what reaches X, with the preamplifier biased at balance |
| noise_detector_a, noise_detector_b | detector input noise, rms | .noise on the preamplifier with its summing node held at VCM, from 50 kHz to 10 GHz, referred to the input by the gain at 50 kHz; a .noise estimate |
| noise_sample | sampled kT/C noise, rms | kT/1 pF at the corner's temperature |
| seed | noise seed | fixed at 1 |

The model bench (`python/unazca/model_bench.py`) runs in one ngspice process at a corner: `benches/convert.sp`, then `benches/model/stage.sp`, `benches/model/comparators.sp`, `benches/model/feedback.sp` and `benches/model/noise.sp`, each with the corner's header and netlist. The converter runs first, because ngspice may carry a circuit's options into the next one. The stage deck is written like the stage bench's, but it wakes the bias after one idle cycle instead of fourteen and takes stage B's decisions as found, with stage B's inputs planned lower, since the stages' offsets lift every residue by 50 to 80 mV. The bench writes the parameter file, runs the model on the five DC inputs of the convert deck with its noise sources at zero, since ngspice's devices make no noise in a transient, and prints code_mismatch_lsb, the worst |model DOUT - transistor DOUT| x 5/8 before trim. It then runs a 0.4 V trim frame and 4096 frames of a 1013.18 Hz sine from 0.4 to 1.2 V (83 cycles, coherent at 50 kS/s) with the noise on, and prints sndr_db of (DOUT - T) x 5/8 (`unazca.spectrum`). CI runs it at every corner, and `make model MODEL_CORNER=tt` runs it at one.

## Controller benches

The logic bench (`python/unazca/logic_bench.py`) compiles two Icarus benches around the real-number model and prints failures and reset_unknowns. `benches/logic/unazca_ctrl_tb.sv` drives known decision sequences onto the comparator wires and compares DOUT with the code that it adds up itself: each decision's weight alone, carry and borrow chains at every position, all decisions at 0, +1 and -1, and 100 fixed-seed random frames. Between the edges at which the controller should read them it drives wrong decisions, so a read at the wrong edge changes the code. It also checks the first frame after reset without DRDY, DRDY in cycle 6 alone, the mode outputs every half cycle, six conversions on the model's own decisions, each FORCE value with TDEC in both input orders, HALT raised mid-frame, in cycle 5 and as a short pulse, no report for the frame that starts as HALT falls, and reset released mid-frame in each phase. `benches/logic/unazca_reset_tb.sv` counts the output bits that are unknown at nine points during and after reset, with RST_N unknown until it falls before the first clock, and then leaves test mode with VTEST at the rail and counts as failures a DRDY in the frame that starts there and a missing one in the frame after it. The failures of both benches add up.

## Repository

xschem/ holds the leaf cells and the scripts that type them out, spice/ the levels above, rtl/ the controller, model/ the real-number model and its run top, benches/ the decks, the model bench's block decks and the controller's Icarus benches, python/unazca/ the trim arithmetic, the tester procedure, the spectrum procedure and the command benches, layout/ the Magic script of the drawn stage, flow/ the controller's OpenROAD configuration, constraints and slack script, scripts/ the controller's synthesis, the crossings and the pictures, signoff/ the configurations and the pending list, doc/ the datasheet, the design review, the design failures, the layout and the crossings, and tests/ the pytest suite with cases/, fixtures/ and the planted faults in faults/.
