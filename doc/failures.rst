Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

Comparator
----------

Decision memory
   Every 2 mV decision repeated the previous result. The SR latch loaded the two regeneration nodes unequally, according to the state that it held. Equal inverters now isolate the regeneration nodes from a NOR latch.

Kickback on the taps
   An input pair of 2 um² gave about 5 fC per strobe and 18 mV peak-to-peak on a tap shared by two comparators. A 1 um² pair halves the kick, and the offset sigma rises from about 7 to about 8.5 mV, within the 15 mV budget.

Bootstrapped switch
-------------------

Boost droop
   The boosted gate drooped 484 mV over a 15 us track at ff_hot, because a pfet_01v8 precharge device of L = 0.15 um leaked 8 nA at zero gate drive. A pfet_01v8_hvt of L = 0.5 um now droops 0.4 mV.

Floating cascode source
   The source of the discharge cascode floated while the switch was on and was pumped to 2.7 to 3.7 V, which overstressed the device below it. An inverter now holds that node at VDD while the switch is on.

Gate stress at turn-on
   The gate jumped to VIN + VDD while the output still held its old level, which gave 2.56 V gate to source at ff_hot. A weak boost device and a delayed bottom-plate switch bring it to 2.0 V.

Delay inverter overshoot
   Long-channel delay inverters lifted their outputs to 2.26 V by Miller coupling. Minimum-length inverters with a 50 fF MIM load replace them.

Phase generator
---------------

Latch lost its state
   The kit's dlxtp_1 latch lost its state at a clock edge at ff_hot with a 0.2 ns time step, which dropped one amplify request of stage B. The latch holds at 0.01 ns, so the cause is numerical, but a latch that depends on the time step cannot stand in a bench. Static NAND latches now hold RUNA and RUNB.

Loop gate and boot switch overlap
   When TRACK rose with stage A idle, LOOPEN_A and BOOT overlapped by 0.46 V at ff_hot, because a two-buffer gap was too short. A dlygate4sd3_1 on TRACK brings the overlap under 0.06 V.

Test gate
---------

Strobe kick on CMPIN
   CMPIN held about 15 fF behind the test gate, so the strobe dipped it 108 and 152 mV at residues of 0.72 and 0.92 V against 15 and 24 mV on INB, and the tester's nulls lay 26 and 134 mV above the residue. A 125 fF MIM hold capacitor on CMPIN brings the null errors to +1.5 and +2.2 mV on the level bench (tt, no mismatch). The remaining error depends on the forced decision, because the impedance behind INB at the strobe depends on which DAC switch holds C1.

Tap pulled by an idle test pin
   With L = 0.35 um, the low-threshold pfet (0.14 V threshold at ff_hot) leaked from a VTEST pin held at VDD and lifted THI by 1.7 mV. L = 1 um brings the error under 20 uV.

Controller
----------

Undriven outputs after mapping
   After flip-flop mapping, Yosys reported every output undriven because it did not know the kit's cells. Reading the Liberty with ``read_liberty -lib`` first fixed it.

Port bits renamed
   ``splitnets -ports`` renamed the port bits to ``FORCE[1]`` and ``DOUT[10]``, so the gate-level subcircuit left FORCE and DOUT open, and the first gate-level run drew 2.99 uA instead of 0.64 uA with floating inputs. The script now maps port bits from Yosys's JSON and fails if a port reaches no cell.

Tie cell with an open output
   The single ``conb_1`` tie cell has an unused output, which was rejected as an open pin. Open outputs now get their own node, and open inputs still fail.

Slow corner taken hot
   The flow first repaired and timed the controller at ss_100C_1v60, the slow Liberty that sign-off takes by default for sky130hd. At 1.6 V the cells are slower cold, and on the same layout ss_n40C_1v60 read 0.377 ns of minimum slack against 0.491 ns. The flow now repairs at ss_n40C_1v60, the converter's own cold end, and the flow bench times both temperatures at each corner.

Forced wires in the Icarus bench
   Icarus 13 evaluates a procedural ``force`` once, so a forced decision wire did not follow a later change of its expression, and a ``logic`` variable driven by a port cannot be forced at all. The bench forces a constant again at each change, and the model's comparator outputs are wires.

Multiplying stage
-----------------

Detector noise above its budget
   The plan gave the detector 100 uV rms at its input. The model bench's .noise estimate, integrated from 50 kHz to 10 GHz on the preamplifier's output and referred to its input by the gain at 50 kHz, reads 241, 177 and 320 uV at tt, ss_cold and ff_hot on the drawn stage. The model's SNDR with that noise is still 58.5, 60.6 and 56.6 dB against 54 dB, so the detector is left as it is, and ff_hot misses only the 58 dB stretch row.

Low-threshold gates at ss_cold
   Low-threshold pass gates went from 0.4 to 12 kOhm over 0.3 to 1.3 V at ss_cold. The charge then lagged behind the ramp and left residue errors of millivolts. The bottom-plate, C2, DAC VCM and loop switches are now bootstrapped, and their resistance is flat within about 10%.

Detector offset and a latch-up of the preamplifier
   A preamplifier with cross-coupled pfet loads was fast (4.8 ns) but had about 12 mV of offset sigma at the summing node, and in one mismatch draw it latched by itself and took 18 ns. Two resistor-loaded gain stages, a mirror stage and a regenerative output latch replace it, with about 3 mV of sigma and 5.8 ns of delay at tt.

Booster shorted at turn-off
   The pull-down of the boot capacitor's bottom plate came on while the input device was still on, which shorted the signal node. The pull-down is now driven by the NOR of the enable and its delayed copy.

Summing node below ground at the start of amplification
   C2 joined OUT before C1 had reached its DAC level, so the summing node dipped below ground and a junction conducted. C2 now connects after a short delay.

C1 bottom plate below ground at the end of amplification
   The preset pulled OUT down while C2 was still connected. C2 now disconnects together with the DAC.

Decision change moved the residue
   FHI and FLO changing at the edge that ends the amplify phase moved the residue before the next stage had sampled it. The decision is now latched while PRESET is low, so HI and LO must settle before PRESET falls, about 23 ns after the edge.

Leakage at ff_hot
   At ff_hot the gain read 0.45% low. The boot capacitor's recharge pfet leaked about 7 nA at zero gate drive from the signal node, and a low-threshold C2 switch drained the held residue into the preset node. The recharge pfet is now 0.42/0.5 um and the C2 switch is a standard-threshold device.

Slow bias wake-up
   VBPC on 1 uA with 0.5 pF of decoupling took more than 1.5 us to settle after EN rose. The branch now carries 2 uA with less decoupling and the ramp current is within 0.02% of its final value 0.9 us after EN at ss_cold. The bias generator therefore draws 4 uA while a frame runs, against 3 uA in the plan.

Ramp mirror short of current
   A 6:1 mirror gave only 3.5 to 5 uA because of the drain-voltage difference. An 8:1 mirror of longer devices gives 6.1 uA at ss_cold, a slope of 4.0 mV/ns.

Negative overshoot at ss_cold
   The next stage's top-plate gate of 10 kOhm let its summing node rise 25 mV during the ramp, and its relaxation pulled the residue down, so the overshoot came out negative. A wider top-plate gate removes it.

Layout
------

Devices drawn at the origin
   Magic's sky130 device generators ignore the box position, so every device landed at the origin and LVS found merged transistors. Each size is now drawn in its own cell and placed as an instance.

Stale cells drawn over
   A second run of the layout script loaded the first run's cells and painted over them. The script deletes them first.

Resistor jumpers shorted segments
   The metal1 jumpers between resistor segments crossed the terminal pads of their neighbours. They now detour past the pads.

Spare gate contact under the metal1 area rule
   The generator's unused lower gate contact is below the minimum metal1 area. It is widened, because turning it off re-centred the device and broke the wiring.

Bottom-plate tab too close to the next row
   A bottom-plate tab came within 1.34 um of the next row's MIM. The row pitch is now 12.6 um.

Stage B out of headroom after extraction
   The first extracted stage missed its gain by 67.6%. The detector's output latch sat about 800 um from the mirror stage, with 119 fF on MIR_O and 72 fF on DET_Q, so the detector slowed and the residues rose by about 230 mV. The latch now sits beside the mirror and the detector's nets take the lowest tracks.

Boost divided by wiring
   At ss_cold the extracted stage read one residue about 70 mV low, because 62 to 64 fF of wiring on the boosted gates divided the 125 fF boot capacitor's boost. Each booster now sits beside its switch, and the boosted nodes carry 14 to 18 fF.

Detector delay and ramp load after extraction
   On the extracted stage the 1.2 V residue fires at 434.5 ns at ss_cold, against 334.9 ns on the schematic, with 46.1 mV of overshoot against 17.9 mV (the timing bench with PWL phases). Removing the wiring capacitance of the bottom plates, OUT and IN from the extraction brought the firing to 360.9 ns, and removing that of the detector's inner nodes brought the overshoot to 18.4 mV, each group of those nodes (gain stages, mirror, output stage) giving 7 to 11 mV. The stage is drawn in one row of 952 um, so the bottom plates carry 131 to 162 fF and each detector node 7 to 14 fF. A faster ramp alone would have pushed the overshoot past 50 mV. The stage is now drawn in two rows around one channel with the detector as a compact block (see the floorplan failures below), which halves the wiring of the bottom plates and OUT and gave 419.6 ns and 43.9 mV. The detector's mirror and output stages now run at twice their current (2 uA per side and a 2 uA sink), which took the one-row stage's overshoot from 45.6 to 39.7 mV, and the ramp mirror is 9:1 instead of 8:1 for the drawn ramp load. Together they give 382.5 ns and 42.9 mV at ss_cold (timing bench, ``signoff sim``, extracted stage). The detector draws 3 uA more per stage while a frame runs, and the converter 37.1 uW at tt.

Capacitor units of a second size
   Drawing the feedback-capacitor fault's shorter C2 units first left the whole array unjoined, and extraction found 4 MIM devices against 6. ``measure`` loads and saves a cell of its own, so calling it inside the array's drawing loop moved the drawing out of zcstage. The fault's patch measures every unit size before ``load_edit``, as the array already does for its one size.

Gain of the drawn stage
   The whole converter with the drawn stage converted with a gain about 0.9% low at every corner (worst code errors of 9.3, 6.8 and 10.0 LSB at tt, ss_cold and ff_hot), the stage bench read gains of 1.985 to 1.993 at tt, and the residue's nonlinearity reached 0.618 mV at ff_hot. The overshoot was blamed first, but the ramp's slope on the drawn stage stays within 0.8% from 0.4 to 1.2 V at tt, and removing the wiring of the bottom plates, X, the detector, the boosters or the ramp changed the stage bench's figure by less than 0.1%. With every wiring capacitor removed it read 0.138% (0.125% on the schematic stage), and with only the 91 capacitors on SAMPE, SAMPE_N and SAMPE_BUF removed 0.038%, against 0.743% with them (stage bench at tt, no mismatch, reltol 1e-5, ngspice on copies of a ``signoff sim`` folder). Minimum inverters drove about 110 fF of wiring on each of SAMPE_N and SAMPE_BUF, so the top-plate switch opened late against the bottom-plate switches, and part of their charge, which follows the input, reached X. The two SAMPE inverters are now three times minimum, and the drawn stage reads 0.0325% at tt (stage bench, ``signoff sim``, no mismatch).

Stage B's gain at ff_hot after the idle frame
   With the stages run from the phase generator after an idle frame, stage B's gain at d = 0 reads 2.0043 at ff_hot, because its two d = 0 points differ in overshoot by about 0.55 mV and one of them is the first amplify phase after the idle frame. The stage gain then misses 0.2% at ff_hot on the schematic (0.216 and 0.218% with two seeds). This is open.

One-row floorplan
   The first drawn stage stood in one row of 938 um with one channel, so the bottom plates, OUT, IN and the detector's nodes ran along the row. The stage now stands in two rows on either side of one channel, with the capacitor array over its switches and the detector and the logic as blocks of their own.

Stop path lengthened in the first two-row cut
   The first two-row cut raised the overshoot at ss_cold to 50.07 mV, because the lighter ramp load steepened the ramp while CAS_OUT and CAS_DUMP grew from 14 to 25 fF with the cascode switches placed away from the cascodes. The ramp is now drawn as MCASOUT with its switches, then the NOR, then MRAMP, and the stop-path nets take spaced low tracks.

Floating dummy ring
   A rewrite of the array left out the dummy ring's VSS tie. LVS still matched, because it drops the shorted dummies, but the floating frame coupled 2.7 and 4.1 fF onto C1B and C2B. It showed as an unnamed metal3 net in the extracted netlist. The tie is back and drops to the channel.

C2B drop beside X
   A second C2B drop at the array's east side ran 1.8 um from X's drop and gave C2 27.2 fF of edge coupling to X against 25.1 fF for C1, about 0.17% of gain. Both bottom plates now drop at the west edge.

Benches
-------

Booster never boosted
   A booster that was on from the operating point had an uncharged boot capacitor. The stage benches start from the state after an amplify phase.

Ideal input switch
   A plain pass gate standing in for the input switch added level-dependent charge injection of about 0.04% of gain, and an ideal switch in its place was no part of the design. The stage benches now drive stage A through the real bootstrapped switch.

Missing ramp matched to the next phase
   The stage benches' tests, run on a stand-in core, showed that a ramp that never started was measured on the next phase's ramp. Every measurement now stops at the end of its own phase.

Noise plots named by number
   The model bench's first run at every corner lost its .noise figure. The noise deck read its spectra from the plots noise1 and noise2, which holds when it runs alone, but in the bench's one ngspice session after three other circuits ngspice could not find them, so no figure came out. The deck now prints the integrated output noise from the plot that the analysis leaves current, steps to the previous plot for the gain, and the bench divides the two.

Model noise against silent transistors
   The first model run at tt missed the transistors by 1.25 LSB, two codes at 1.19 V, with its kT/C and detector noise on, while the same parameters without noise missed by one code at 0.80 V, 0.625 LSB. Other noise seeds moved the codes by one or two. ngspice's devices make no noise in a transient, so the model now meets the transistors with its noise sources at zero, and the SNDR keeps them.

Model bench too long for CI
   The first model bench ran the convert deck and the stage bench's deck beside its comparator and noise decks, 45 to 49 CPU minutes a corner. The feedback-capacitor fault reruns the bench at every corner after the other runs have ended, so with it CI would have run past its 120 minutes, and the bench ran outside CI. The stage points now come from a deck of the model's own, which wakes the bias after one idle cycle instead of fourteen (14.5 us against 27.5 us) and takes stage B's decisions as found. Its stage B inputs are planned 60 mV lower for d = -1 and at 0.76 V for d = 0, because the stages' offsets lift every residue by 50 to 80 mV against the 30 mV of the stage plan, and a feedback capacitor 10% small moves the outer residues 20 mV further out. In a ``signoff sim`` run at tt on the code of commit 1ab1540 that bench took 326 s and read 58.292 dB (model, extracted stage), against 58.495 dB with the stage bench's deck in ``make model`` on commit 3ed64f2. In the CI run of e53ffd6 stage B's inputs lay 70 mV or more inside their bands at every corner. The five transistor conversions stay in the bench, but only ``make model`` asks for them, so CI prints no code_mismatch_lsb and model_agreement stays open.

Looped stage plan for less CPU
   To drop the stage bench's lost cycle, stage A was to take stage B's residue as its next measured input, with A's decisions forced and B's free. Every pass doubles a residue's deviation from plan, so even on the ideal equation a six-cycle loop leaves a window of 98 uV on VIN, and the stages' real offsets (55 to 80 mV for A, 40 to 63 mV for B, against the 30 mV the plan assumes) left no plan of three two-cycle chains with the bench's margins. One plan of three chains, run at sample 1, read 0.196% at tt and 0.356% at ss_cold against 0.115% and 0.052%, because B's pairs ended 30 mV apart and one of A's pairs mixed a VIN sample with a loop sample, for about 10% fewer time points. The present plan stays, and the step limit is now lifted over the idle frame by pausing the transient and resuming with the nostepsizelimit flag changed.

Clock edge crossed in one step after a pause
   The stage benches pause the transient to hold the step limit only while a stage amplifies. With the pause at 16.4 us, the timing deck's test on a stand-in core read the firing time 0.73 ns short, because the limited steps from the pause landed on the clock's corner at 16.5 us without ngspice taking it as a breakpoint, and the 1 ns edge was crossed in one 2.4 ns step. The pauses now fall 0.4 ns off the nanosecond grid on which every source corner lies.

Tolerance given as a parameter
   To tighten reltol from the command line, the stage decks once set it as ``.options reltol={residue_reltol}``. ngspice took the default of 1e-3 there without an error, and the halved-step stage run read gains up to 0.2% away from those at the sign-off step, with fewer time points than at the full step. The decks set reltol as a literal, and the tighter runs edit a copy of the run folder.

Detector fired early at a 5 ns step
   With the phase generator driving the stages and a 5 ns step limit, some amplify phases ended about 30 mV low, which read as 11.7 and 14.4% of gain error at tt. At reltol 1e-4 the detector fired about 6 ns before the summing node reached VCM. The stage, residue and timing benches run at reltol 1e-5 with a 2.5 ns step limit and agree with 1.25 ns.

Numerical scatter of the residue
   At the default tolerance the residue scattered by about 0.5 mV. The stage, residue and timing benches run at reltol 1e-5 with a 5 ns step limit, which agrees within 10 uV with reltol 1e-6 and 20 ps steps.

Loose tolerance in the stage benches
   To save time the stage bench was run at reltol 1e-4. The drawn stage at tt read 0.756% against 0.743% at reltol 1e-5, but the schematic stage read 2.08% against 0.125%, with stage B's gain at d = -1 at 2.042, and 15.2% with a 5 ns step limit at reltol 1e-5. The stage benches keep reltol 1e-5 and the 2.5 ns step limit.

Sign-off run longer than CI
   The sign-off run of the drawn stage did not end within CI's 120 minutes. Its simulations took about 850 CPU minutes on the 8 cores, and under full load each run takes about twice its CPU time alone. In the stage bench three quarters of the time went into the device equations, and the time points crowd into the 35 ns after each clock edge, where the phase generator, the switch drivers and the comparators switch in turn. Every simulation now bypasses devices whose terminal voltages have not moved (ngspice's bypass option), which cut the stage bench's load time by 30%. The stage bench also runs at trtol 20 with its 2.5 ns step limit kept, which took 21% fewer time points. On the drawn stage at tt, sample 1, with four other runs beside it, the bench took 764 s as it was and 440 s with both changes. Its gain error read 0.1131% as it was, 0.1139% with bypass, and 0.1147% with both changes, and 0.1202% with both at a 1.25 ns step limit. With both changes the CI run of commit 3ad05dd took 5729 s for ``make check``, inside the 120 minutes but not the 60 that the benches' CPU budgets aim at. The stage runs averaged 9.1 CPU minutes against 3, and the testmode runs, dispatched after every stage run, ended last.

Stage B of zcstage alone without its load
   The first plan of the bench of zcstage alone let stage A track VIN in every phase in which stage B amplified, so B drove only its 20 fF of wire. Its ramp ran several times faster than in the converter, the residues carried 180 mV of overshoot against 62 mV in stage A, and B's gain read 0.5 to 0.66% low at tt. In the present plan stage A samples B's output through its loop gate in every phase whose residue is measured, as it does in conversion.

Loop and input samples in one fit
   A fit of stage A's gain over four points, some sampled through the input switch and some through the loop gate, left residuals of up to 180 uV between the two kinds at tt, which reads as about 0.1% of gain. A held output and the 1 kOhm input source take the top-plate switch's charge differently. The bench of zcstage alone now fits stage A on its input samples and stage B on its loop samples, two points per decision, as the core's stage bench does.

Testmode nulls at trtol 7
   The testmode bench ran at trtol 7 with a 2 ns step limit to save time in the sign-off run, and its nulls there lay up to 0.49 mV from those at trtol 1, which read as 0.236% of gain error at tt against 0.196%. The limit was too coarse for trtol 7 (see Overshoot set by the time step at trtol 7). The bench ran at trtol 1 until the 0.5 ns limit on stage A's ramp described below.

CI stopped at its time-out on a slower machine
   The CI run of af30867 took 155 minutes on 8 cores, where the same decks had taken 48 minutes in that of c5e2c6f, and the CI run of the next revision was stopped at its 120-minute time-out. Each run took 1.8 to 3.9 times as long, and signoff starts runs in the order of the rows, so the three testmode runs started about 50 minutes in and took about 100 minutes each. A profile of the convert deck at tt showed about 2,300 time points a microsecond while the stages amplify, against the 500 that its 2 ns limit needs. At the trtol of 1 that ngspice sets under d_cosim, each phase edge cost about 900 points. The convert and testmode decks now run at trtol 7 and hold a 0.5 ns limit only while a ramp runs, which settles the overshoot at trtol 7. At tt the convert deck took 59,612 time points against 101,573, and the testmode deck's first two searches 43,044 against 67,593. The tester's later searches are centred more tightly on what the earlier nulls predict (99 steps against 117). The stage decks hold their limit only until 20 ns after each detector fires (16,436 against 18,235 points at tt), the power deck averages one frame, since the next read within 0.06%, and both configurations share all the machine's cores. Looser settings moved the figures: chgtol 1e-13 halved the stage bench's points but moved its gains by up to 0.24%, and one idle cycle in place of 14 moved stage A's gain at ff_hot by 0.026%.

Converter
---------

Loose simulator tolerance moved the codes
   With reltol = 1e-3 the convert bench at tt gave codes up to 5 steps away from those at reltol = 1e-4, and the code error at 0.41 V grew from 0.3 to 1.55 LSB. The overshoot is settled to well under 1 mV only at the tighter tolerance. Every bench now runs at reltol = 1e-4 or tighter.

Simulation time at phase edges
   A first whole-converter run at tt took 29 CPU minutes for seven frames against a plan of about 10. Each phase edge cost about 700 time points in the first 40 ns, because the phase generator, the switch drivers and the comparators switch in sequence with sharp edges, while a ramp cost only a few points. The KLU solver and a 50 ns step limit bring the run to 24 minutes. The rest of the gap is still open and is described in the README.

Result lines cut by ngspice's pause notes
   In the CI run of 1505190 the testmode bench gave no figure at tt and ff_hot, because the echoed result of search 2 was cut in the middle by the note that ngspice writes to stderr at each pause ("condition met: stop when ..."). The bench sent stdout and stderr to one file, and the new deck pauses five times a cycle. The testmode and model benches now write stderr to a file of their own, and the result lines stay whole.

Top code set by the step limit
   With trtol 7 and the limit held only on the ramps, the convert deck at tt read frame 6 (1.19 V) as 1954 at 0.5 and 0.25 ns and 1953 at 1 ns, as the old deck did at 2 and 1 ns. Between 1 and 0.5 ns the residues rose by up to 0.13 LSB at the input, and from 0.5 to 0.25 ns by at most 0.04 LSB. The input lies within that distance of a code edge about 1 LSB from its ideal code after the one-point trim, so codes_typical reads 1.3 LSB at tt against 1 LSB, and the 0.750 LSB of earlier CI runs was not converged. No design fix has been tried yet, and the row stands in signoff/pending.

Uneven frames of the gate-level controller
   At its reltol of 1e-3 the power bench read 37.3 uW at tt where the CI run of e53ffd6 had read 33.1 uW, and near-equal circuits read 21.2 to 37.3 uW in reruns. Saving the mode outputs showed why: with the gate-level controller at transistor level the frames started at 5, 25, 33 and 53 us at reltol 1e-4 instead of every 20 us, and the controller alone restarted its frames after 12 and 19 cycles at the bench's reltol 1e-3 while it kept 20 cycles at 1e-4. A reading over two frames then depends on where the restarts fall. At reltol 1e-5 every frame took its 20 cycles and the deck read 31.0 uW, so the power deck now runs at 1e-5. The controller's RTL keeps its frames in every bench that runs it through d_cosim.

Test comparator offset moves with level
   The first level bench reported the comparator's offset moving 4.6 mV between 0.7 V and 0.9 V. That bench drove eight comparators from two shared 1 kOhm sources and swept only upward, so most of the figure was its own. On the rebuilt bench, on the real test path with the CMPIN capacitor, the null moves 0.65 to 1.57 mV over three mismatch draws, which the tester still reads as gain. Swap gates now let the tester take each null with the comparator's inputs both ways (see below).

Floating top plates in the level bench
   The level bench left stage B's top plates floating, which made the operating point singular, and one draw skipped a stop and read the wrong strobes. The bench now carries the top-plate switch junctions and checks every stop, and so does the testmode bench.

Tester bench raced the force input
   FORCE and VIN changed exactly at the clock edge that registers FORCE, and a discarded frame per search hid it. The stops now fall 250 ns after the edge that latches TDEC, which also removes the discarded frame.

Tester bench lost its controller in another folder
   The tester's bench writes its own decks, and the first CI run in a clone under a folder with capital letters gave no null at any corner. ngspice lowers the case of a model's string parameters, so d_cosim looked for the compiled controller under a lower-case path that did not exist, and the controller's outputs stayed low. The bench now copies the compiled controller into its run folder under a lower-case name, and a test checks the deck that it writes.

Detector fired early after a long time step
   At ff_hot the whole converter missed by up to 59 LSB, and the cause first given, a weak loop gate after the idle between frames, does not hold: that booster keeps over 1.5 V of drive. Probing VIN = 0.60 V showed stage A's detector output latch going from 0 to 1.5 V within one 0.76 ns step that followed a 7.6 ns step across the ramp, with the summing node still 27 mV short of VCM and the preamplifier not crossed. The latch's low state was held only by a 1 uA sink against a regenerative pull-up, so the node had two solutions and the solver jumped between them. The detector's output node now has no feedback and one solution, and a static NAND latch reset by PRESET holds the fire.

Overshoot set by the time step at trtol 7
   With trtol kept at 7 under d_cosim and a 2 ns step limit, the ff_hot converter gave a trim code of 268 and with 1 ns 279, so the offset moved by 5.4 mV. The timing bench at ff_hot with reltol 1e-4 showed why: the overshoot read 22.3, 26.4, 30.4 and 30.5 mV at step limits of 2, 1, 0.5 and 0.25 ns with trtol 7, and 30.45 mV within 0.03 mV at every limit from 1 to 20 ns with trtol 1. Trtol 3 was no better than 7. The truncation-error control at trtol 7 lets the detector's delay stretch over long steps. At trtol 1 the ff_hot converter still read frames out of order with a 5 ns step limit (the 0.41 V input gave a code below the trim) and converted within 0.5 LSB with 2.5 ns, The convert deck now holds 0.5 ns on the ramps at trtol 7 (see CI stopped at its time-out on a slower machine, and Top code set by the step limit).

Swap gates made the level shift worse at first
   With the swap gates in and 125 fF on CMPIN the level bench's shift grew to 1.23 and 1.18 mV, against 0.89 and 0.59 mV in one order. INB took the kicks of both of stage B's comparators and CMPIN that of one, and the lower comparator's kick changes with the residue, which the swap cannot cancel. In test mode the lower comparator is no longer strobed, and CMPIN's capacitor is about 250 fF (0.154 mV without mismatch). The swapped null still moves 0.76, 0.52 and 0.12 mV over three mismatch draws. This is open.

Hold capacitor and stage B's threshold
   With about 250 fF on CMPIN, stage B's upper comparator decides 7.1 mV above its tap at tt without mismatch in conversion, against 0.69 mV with 125 fF, because INB still takes both kicks and CMPIN now dips less. That is about 7% of the 100 mV of redundancy margin.

Low-threshold pfet below its shortest length
   A pfet_01v8_lvt of L = 0.15 um has no model in the kit, and ngspice stopped with no valid model name. The swap gates' pfets are 0.35 um long.

Tester's gain after the swap
   On the drawn stage at tt the swapped procedure reads 0.170% of gain error (0.162% in one order), with the search converged at trtol 1 and the same six direct nulls at 2 ns and 1 ns. Without mismatch the comparator's own offset is zero, so the remainder is the test path's offset, the part of the strobe kick that differs between INB and CMPIN. It moves by +0.08, +0.45 and +0.44 mV between the two residue levels for d = -1, 0 and +1, because the DAC switch behind INB differs. With device bypass, at trtol 1, the procedure reads 0.196% at tt, 0.534% at ss_cold and 0.046% at ff_hot. This is open.

Strobe while the loop gate held INB
   Phasegen strobes stage B's comparators a delay cell after the top-plate switch opens, while SAMP_B and LOOPEN_B still conduct. In test mode the upper comparator's kick on INB therefore passed through stage A's capacitors to the forced decision's DAC leg, while its kick on CMPIN met a plain capacitor, and the swap gates carried both kick currents through their mismatched, level-dependent resistance. The test gate now holds the two comparator inputs on equal MIM capacitors of about 250 fF behind equal small gates, one pair for each input order, which open as STROBE rises in test mode, and it strobes the comparator a dlygate4sd3_1 later (0.53 ns of lead at tt). The kick then lands on the two hold capacitors alike. In conversion the hold capacitors float on their open ground switches and the old gates carry the inputs, so stage B's upper threshold without mismatch moved from 7.088 to 7.087 mV on the level bench. Cross-coupled neutralising devices were not used, because the common-mode part of the kick, which the differing impedances turned into an offset, is not cancelled by them. On the level bench at tt, at all three forced decisions, the swapped null moves 0.007, 0.008 and 0.059 mV over three mismatch draws, against 0.72 to 1.15 mV over two draws with the old cell. One input order alone still moves 0.89, 2.71 and 1.28 mV, so the swap stays. On the drawn stage the procedure reads 0.0031% of gain error and 0.049 mV of offset error at tt, 0.0011% and 0.020 mV at ss_cold, and 0.0025% and 0.005 mV at ff_hot. With the step limit halved to 1 ns, tt reads 0.0028% and 0.005 mV, and the level bench 0.010 to 0.049 mV.

