# UNAZCA

UNAZCA is a 10-bit, 50 kS/s zero-crossing-based cyclic ADC on SKY130 for the diagnostics monitor of an optical-transceiver controller. It converts the muxed laser bias, received power, temperature and supply readings over a single-ended range of 0.4 to 1.2 V (LSB 0.78 mV) and draws under 40 uW.

Two identical 1.5-bit multiplying stages pass the residue back and forth. In each stage a zero-crossing detector and a charging current source take the place of the op-amp: a cascoded pfet_01v8 source ramps the output at about 4 mV/ns (4.0 mV/ns at ss_cold, sized for at least 3.4 mV/ns there), and a detector made of a preamplifier and a regenerative latch steers the current away when the summing node crosses VCM. The mid-rail switches inside a stage are bootstrapped, because low-threshold gates alone lose their drive at ss, 1.62 V and -40 C. Everything else is plain: a bootstrapped bottom-plate input switch, two StrongARM comparators per stage on a res_high_po ladder, a bias mirror fed by a 1 uA bench current, a phase generator of kit standard cells and a SystemVerilog controller. The multiplying stage is drawn in Magic, and every bench simulates its extracted netlist.

![block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/block_diagram.py`.

## Results

The stage is drawn, and the converter's rows are judged with its extracted netlist. The figures below come from the CI run of commit c5e2c6f (`.ci/run` in a fresh clone under /tmp with an empty HOME, run in the working session), unless the source column names another run. One other simulation ran beside it throughout (the testmode deck at reltol 1e-5 of the convergence table), one more in its first ten minutes and two power runs in its last ten. Both configurations ended with `SIGNOFF PASS`, and `make check` took 2871 s. The converter's last line was

    SIGNOFF PASS unazca: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

and the drawn stage's

    SIGNOFF PASS zcstage: 5 passed; not applicable: lock, lef, rebuilt, goals

The clone had no locked files beside it, so the lock check had nothing to compare there. The CI run of commit af30867, which changed only documents, ended with the same two lines, and its worst figures were those in the table to the digits shown, except that its power deck, now at reltol 1e-5, read 31.02 uW. Only SIGNOFF PASS is signed off. `signoff/pending` still lists the open items that no locked row judges: the detector noise against its budget, CI time on two cores and the hand floorplan. `doc/datasheet.rst` gives the same figures as a datasheet.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| codes_typical, worst code error after trim | 1 LSB at tt | 0.750 LSB | | | extracted stage, convert |
| codes, worst code error after trim | 2 LSB | 0.750 LSB | 0.750 LSB | 1.300 LSB | extracted stage, convert |
| offset before trim | 80 mV | 63.1 mV | 49.4 mV | 70.9 mV | extracted stage, convert |
| stage gain error, worse stage | 0.2% | 0.086 to 0.149% in 10 seeds | 0.054 to 0.172% in 10 seeds | 0.076 to 0.143% in 10 seeds | extracted stage, stage |
| stage gain error, drawn stage alone, no mismatch | 0.2% | 0.021% | 0.014% | 0.066% | extracted stage, `signoff/zcstage.toml` |
| residue nonlinearity | 0.5 mV | 0.131 mV | 0.074 mV | 0.136 mV | extracted stage, residue |
| detector firing for a 1.2 V residue | 400 ns at ss_cold | | 386.06 ns | | extracted stage, timing |
| overshoot | 50 mV at ss_cold | | 42.423 mV | | extracted stage, timing |
| testmode gain | 0.1% | 0.0031% | 0.0011% | 0.0025% | extracted stage, testmode |
| testmode offset | 2 mV | 0.049 mV | 0.020 mV | 0.005 mV | extracted stage, testmode |
| test comparator's level shift, 3 seeds, worst of three forced decisions | 0.2 mV | 0.007, 0.008 and 0.059 mV | | | strongarm_levels |
| power at 50 kS/s | 40 uW at tt | 31.02 uW at reltol 1e-5 (37.3 uW in the CI run of c5e2c6f, at reltol 1e-3 over uneven frames) | | | extracted stage, power with the gate-level controller; CI run of af30867 |
| model SNDR, 1013 Hz full-scale sine | 54 dB | 57.93 dB, below the 58 dB stretch | 60.07 dB | 55.94 dB, below the 58 dB stretch | model, model bench |
| model against transistors before trim, five DC inputs | 1 LSB | 0.625 LSB | 0 LSB | 0.625 LSB | model and extracted stage, model bench |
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

`unazca.tester.fit_swapped` does steps 3 and 4. The swap cancels the comparator's own offset, which with mismatch still moves by 0.9 to 2.7 mV between the two residue levels in one order alone. The testmode bench holds the procedure's gain against a fit of the residues probed at OUTA in the same run, and the procedure's offset against the direct offset plus the test path's offset, read at the d = 0 inputs as the null less the probed residue. A bisection needs one conversion for each halving, and every search ends within 24.4 uV (`unazca.tester.steps_for`). The first search spans 200 mV either side of the design residue in 14 steps, and later searches are centred on what the nulls found so far predict, 117 steps in all. Because a residue carries detector noise, a tester repeats the conversion at each of the last levels and takes the 50% point (`unazca.tester.null_from_decisions`).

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
| power | benches/power.sp | whole converter with the gate-level controller, two frames after the first | total_uw |
| testmode | python/unazca/testmode_bench.py | the tester's bisection on VTEST at six inputs and three forced decisions in both input orders, and the residues probed at OUTA, in one ngspice process | gain_error_pct, offset_error_mv |
| strongarm_levels | benches/blocks/strongarm_levels.sp | stage B's upper comparator on its real input path through the test gate cell, at each of the three forced decisions, nulls at residues of 0.72 and 0.92 V found by bisection to 25 uV and then swept both ways in both input orders | level_shift_mv, threshold_error_mv |
| logic | python/unazca/logic_bench.py | the controller's self-checking bench and reset test in Icarus around the real-number model, no corners | failures, reset_unknowns |
| flow | python/unazca/flow_bench.py | the kit's stock OpenROAD flow on sky130hd for the controller (`flow/config.mk`, `flow/constraints.sdc`), routed and finished, KLayout DRC of its GDS, then OpenSTA on the routed netlist with the flow's SPEF, one Liberty at a time with a 5% derate, no corners | violations, slack_slow_ns, slack_fast_ns |
| model | python/unazca/model_bench.py | the convert deck, the model's own stage deck, the comparator, feedback and noise decks in one ngspice process, then the real-number model on the five DC inputs and on a full-scale sine | sndr_db, code_mismatch_lsb, noise_estimate_uv |
| convert_exit (`make exit`) | benches/convert_exit.sp | whole converter from power-up, the trim frame, then test mode with VTEST at 0 V and at VDD, each left for an unreported frame and a reported one at 0.87 and 0.95 V | code_error_lsb, offset_mv |

The stage, residue and timing decks and the model's stage deck are written by hand, with their measurements in .control loops. They run the analog core from a 1 MHz clock through the phase generator, with the controller's mode inputs as sources that change at the controller's clock edges, and load each stage input with its real comparator pair. Benches feed VIN through 1 kOhm, each reference through 100 Ohm with 100 pF at the pin, CLK with 1 ns edges through 50 Ohm, and IBIAS as 1 uA with 10 MOhm and 1 pF. Every ngspice run uses one thread and saves only the nodes that it measures. Short benches of the leaf cells are in benches/blocks/.

The converter benches run at reltol 1e-4 and trtol 1 with a 2 ns step limit, because the overshoot depended on the time step at trtol 7. The stage, residue and timing benches run at reltol 1e-5 with a 2.5 ns step limit, and the stage bench at trtol 20. Each deck holds its step limit only while a detector is armed: the convert deck from cycle 1 to the middle of cycle 5 of every frame, and the stage decks from 100 ns before a stage amplifies until 100 ns after. The transient pauses at each window's edge (`stop when`) and resumes with ngspice's nostepsizelimit flag changed, which every resume reads again, and elsewhere the truncation error alone sets the step. The pauses lie 0.37 ns off the grid of source corners, because limited steps that met a corner exactly once stepped over a 1 ns edge. reltol cannot change at a pause, so it holds for the whole run. The bench of zcstage alone has a ramp running in every phase and keeps its limit throughout. Every simulation bypasses devices whose terminal voltages have not moved (ngspice's bypass option), which cut the stage bench's device evaluation by 30%. A reltol of 1e-4 in the stage bench moved the schematic stage's gain error from 0.125 to 2.08%, so those benches keep 1e-5. The testmode bench runs at trtol 1, because at trtol 7 its nulls lay up to 0.49 mV from those at trtol 1 (see the design failures).

Every figure that this revision changed was run again at half the step limit and at reltol one decade tighter, one bench at one corner, on the drawn stage. The reltol runs are ngspice on copies of sign-off run folders with the option line edited, under the sign-off's own .spiceinit, except the model's, which ran through `signoff sim` on a copy of the project with its options edited.

| bench | corner | at the sign-off settings | step limit halved | reltol a decade tighter |
|---|---|---|---|---|
| convert | tt | codes 334, 355, 744, 1153, 1564, 1953 (2 ns windows, reltol 1e-4; 585 s) | the same codes at 1 ns (645 s) | the same codes at 1e-5 (1079 s) |
| convert | ss_cold, ff_hot | 0.750 and 1.300 LSB, offsets 49.4 and 70.9 mV, the codes of the CI run of e53ffd6, which held the limit throughout | | |
| stage | tt, sample 1 | 0.1183% (2.5 ns, reltol 1e-5) | 0.1201% | 0.1150% at 1e-6 |
| stage | tt, sample 2 | 0.1417% | 0.1202%, stage A's gain at d = -1 moving 0.021% | 0.1400% |
| stage, drawn stage alone | tt | 0.0214% | 0.0381% | 0.0207% |
| stage, drawn stage alone | ss_cold, ff_hot | 0.0141%, 0.0661% | 0.0246%, 0.0747% | |
| residue | tt | 0.1309 mV | 0.1204 mV | 0.1278 mV |
| timing | ss_cold | 386.36 ns, 42.396 mV | 386.36 ns, 42.379 mV | 386.36 ns, 42.374 mV |
| testmode | tt | 0.0031% of gain error, 0.049 mV of offset error (2 ns, reltol 1e-4) | 0.0028% and 0.005 mV at 1 ns | 0.0075% and 0.021 mV at 1e-5 (3490 s) |
| strongarm_levels | tt, 3 seeds | 0.007, 0.008 and 0.059 mV | 0.014, 0.010 and 0.049 mV | |
| model | tt | 57.923 dB and 0.625 LSB | 57.917 dB and 0.625 LSB (`MODEL_STEP_SCALE=0.5`) | 57.880 dB and 0.625 LSB, the converter at 1e-5 and the stage deck at 1e-6 |
| power | tt | 31.02 uW at reltol 1e-5 and a 50 ns limit, the deck as it now runs (1244 s; 37.31 uW at the CI run's 1e-3) | 31.02 uW at 25 ns (1324 s) | 31.00 uW at 1e-6 (2653 s) |

The first rows at sign-off settings are the working session's runs, within 0.005% of gain and 0.3 ns of the CI run's. The gains of the stage benches resolve to about 0.01 to 0.02%, and the six gains of sample 1 agree with the old deck's at 1.25 ns within 1e-5. The convert bench at ss_cold and ff_hot, the stage bench with mismatch at ss_cold and ff_hot, the testmode bench at ss_cold and ff_hot at a tighter reltol, and the level bench at a tighter reltol were not run.

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges that the sign-off corners leave out (ss at 1.62 V and -40 C, ff at 1.62 V and 85 C, and the passives against the transistors), and the whole converter at tt from -40 to 85 C with a trim taken at 27 C. It writes `doc/crossings.rst`, a generated file, from `signoff/crossings.toml`.

CPU time of one run, one thread each, from the analysis time in the run logs of the CI run of commit af30867, with seven converter runs and one stage run sharing the 8 cores and nothing else beside them:

| bench | simulated time | CPU minutes per run | runs | CPU minutes | budget per run |
|---|---|---|---|---|---|
| convert | 136 us | 33.2 (tt), 36.2 (ss_cold), 32.7 (ff_hot) | 3 | 102.0 | 15 |
| stage, per sample | 27.5 us | 5.2 to 7.3 | 30 | 191.0 | 3 |
| stage, drawn stage alone | 13 us | 3.9 (tt), 3.1 (ss_cold), 3.2 (ff_hot) | 3 | 10.2 | 2 |
| testmode | 117 bisection steps | 99.1 (tt), 102.2 (ss_cold), 89.1 (ff_hot) | 3 | 290.4 | 20 |
| model, with its five conversions | 136 us, 14.5 us and short runs | 38.2 (tt), 42.5 (ss_cold), 37.9 (ff_hot) | 3 | 118.5 | 20 |
| residue | 33 us | 10.1 (tt), 11.8 (ss_cold), 9.9 (ff_hot) | 3 | 31.8 | 3 |
| timing | 17 us | 2.3 (ss_cold) | 1 | 2.3 | 1 |
| power | 65 us | 46.5 (tt) at reltol 1e-5 | 1 | 46.5 | 10 |
| strongarm_levels, per sample | | 5.5 to 6.2 | 3 | 17.7 | |
| flow | | 2.2, OpenROAD and OpenSTA | 1 | 2.2 | |
| logic | | seconds, Icarus | 1 | 0 | |
| total | | | | 812.6 | |

`make check` took 9279 s. The faults took 111 s after the converter's rows and 505 s in the stage's configuration. The runs' CPU time adds up to about 813 minutes, far over the 300 that CI may spend and the 200 at which two cores would end within CI's 120 minutes, and every bench misses its budget, so `ci_time` stays in `signoff/pending`. The machine of that run was slower: the same decks took 1.8 to 3.9 times as long per run as in the CI run of c5e2c6f, where the runs added up to about 243 CPU minutes, `make check` took 2871 s, and only testmode (27.2 to 30.7) and residue at ss_cold (3.2) missed their budgets. The testmode run at ss_cold took 102 of the 120 minutes that `signoff/unazca.toml` allows it. The step limits hold only where a detector is armed, the drawn stage is signed on its own short bench, and the Makefile starts no more simulations than there are cores. In the stage bench the edges that start a measurement still cost most of the time points, about 1800 of the 2280 in each 1.2 us window, because the phase generator, the switch drivers and the comparators switch in sequence with sharp edges, and reltol cannot change at a pause. The signoff command dispatches runs in the order of the specification's rows, so the three testmode runs started about 50 minutes in, after every stage and model run, and the last ended about 153 minutes in.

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
