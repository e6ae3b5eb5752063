# UNAZCA

UNAZCA is a 10-bit, 50 kS/s zero-crossing-based cyclic ADC on SKY130 for the diagnostics monitor of an optical-transceiver controller. It converts the muxed laser bias, received power, temperature and supply readings over a single-ended range of 0.4 to 1.2 V (LSB 0.78 mV) and draws under 40 uW.

Two identical 1.5-bit multiplying stages pass the residue back and forth. In each stage a zero-crossing detector and a charging current source take the place of the op-amp: a cascoded pfet_01v8 source ramps the output at about 4 mV/ns (4.0 mV/ns at ss_cold, sized for at least 3.4 mV/ns there), and a detector made of a preamplifier and a regenerative latch steers the current away when the summing node crosses VCM. The mid-rail switches inside a stage are bootstrapped, because low-threshold gates alone lose their drive at ss, 1.62 V and -40 C. Everything else is plain: a bootstrapped bottom-plate input switch, two StrongARM comparators per stage on a res_high_po ladder, a bias mirror fed by a 1 uA bench current, a phase generator of kit standard cells and a SystemVerilog controller.

![block diagram](doc/block_diagram.png)

The diagram is drawn by `scripts/block_diagram.py`.

## Results

Figures come from the CI run of this revision (`make check` in a fresh clone, `signoff run signoff/unazca.toml`), on the schematic, since no layout is drawn yet. The model and the logic flow are not built yet. The run ended in SIGNOFF FAIL on one item, testmode_offset, which was not yet on the pending list; that row was then added to `signoff/pending` with no change to any circuit or bench, and the run was not repeated.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| codes_typical, worst code error after trim | 1 LSB at tt | 0.33 LSB | | | schematic, convert |
| codes, worst code error after trim | 2 LSB | 0.33 LSB | 0.33 LSB | 59.1 LSB, open | schematic, convert |
| offset before trim | 80 mV | 33.8 mV | 23.0 mV | 39.2 mV | schematic, convert |
| stage gain error, 10 mismatch seeds | 0.2% | 0.067% | 0.046% | 0.116% | schematic, stage |
| residue nonlinearity | 0.5 mV | 0.019 mV | 0.033 mV | 0.044 mV | schematic, residue |
| detector firing for a 1.2 V residue | 400 ns at ss_cold | | 335 ns | | schematic, timing |
| overshoot | 50 mV at ss_cold | | 18.0 mV | | schematic, timing |
| power at 50 kS/s | 40 uW at tt | 28.0 uW | | | schematic, power with the gate-level controller |
| testmode gain | 0.1% | 57.9%, open | 78.1%, open | 50.8%, open | schematic, testmode |
| testmode offset | 2 mV | 3.8 mV, open | 23.9 mV, open | 0.38 mV | schematic, testmode |
| test comparator's level shift, 3 seeds | 0.2 mV | 5.3 mV, open | | | schematic, strongarm_levels |

The stretch row of stage gain (0.1%) misses at ff_hot with 0.116%. Open rows stand in `signoff/pending` with their reasons. The whole CI run took 43 minutes on 8 cores.

## Use

Two commands do all the set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles the controller, and converts the five DC inputs at typical on the whole converter, printing each frame's code, the code errors after trim and the offset |
| `make check` | what CI runs: the Python tests, then `signoff run signoff/unazca.toml` over every bench and corner |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. It judges every row of the specification table. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row, part and planted fault that is not met or not built yet.

The other tools are those of the machine: ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, Yosys, and Python 3 with NumPy and pytest (`make` installs the Python package `unazca` and its test dependencies with pip).

## Conversion

The 1 MHz clock is split into two phases of 500 ns. While CLK is high stage A amplifies and stage B samples the output of A, and while CLK is low the roles swap. A frame is 20 clock cycles. Stage A tracks VIN through the bootstrapped switch from the second half of cycle 5 until the end of cycle 0, samples, and then the stages give d1 to d10 over cycles 1 to 5. The controller adds the decisions as

    DOUT = 1024 + sum of d_i 2^(10-i)

so the code step is 1.0 V/2048 = 0.488 mV. Every residue carries the same positive overshoot, which refers to the input as about one overshoot of offset. The host converts the 0.4 V input of the monitor multiplexer, stores that DOUT as T, and reads the 10-bit code as (DOUT - T) x 5/8. Gain is never trimmed. The overshoot drifts with temperature, so the host re-reads T in every multiplexer scan.

## Pins

| pin | use |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| VIN | 0.4 to 1.2 V, from the monitor multiplexer |
| VREFP, VCM, VREFN | 1.3, 0.8 and 0.3 V from the bench |
| IBIAS | 1 uA drawn by the bench from an on-chip pfet diode |
| CLK, RST_N | 1 MHz clock, reset active low |
| DOUT[10:0], DRDY | code in steps of 0.488 mV, one-cycle strobe when it changes, no strobe for the first frame after reset |
| HALT | test mode: the frame shrinks to cycles 0 and 1, stage A's residue goes to stage B only, and the test gate is on |
| FORCE[1:0] | 00 free, 01 forces d1 = -1, 10 forces 0, 11 forces +1 |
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
| testgate | xschem/testgate.sch | VTEST TAP CMPIN TEST VDD VSS |
| unazca_core | spice/unazca_core.spice | analog top with estimated wire loads |
| unazca | spice/unazca.spice | the chip pins above, with the controller through d_cosim |
| unazca_ctrl | rtl/unazca_ctrl.sv | CLK RST_N HALT FORCE HIA LOA HIB LOB, BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST DOUT DRDY TDEC |

The schematics are typed out by `xschem/stage_cells.py` (zcstage, biasgen) and `xschem/periph_schematics.py` (the other leaf cells), so the `.sch` files are generated and the scripts are their source. The gate-level controller `spice/unazca_ctrl_gates.spice` is generated by `scripts/synth_ctrl.py` from the RTL with Yosys and the kit's sky130_fd_sc_hd cells. It is simulated at transistor level in the power bench, and every other bench runs the RTL through d_cosim, whose outputs reach the switches through transistor buffers. Wire loads in the core are estimates, written as plain capacitors.

## Benches

| bench | file | what it runs | figures |
|---|---|---|---|
| convert | benches/convert.sp | whole converter from power-up with the supplies ramped from 0 V, a discarded first frame, the trim frame at 0.4 V, then 0.41, 0.60, 0.80, 1.00 and 1.19 V | code_error_lsb, offset_mv |
| stage | benches/stage.sp | stages A and B, each loaded by the next, two inputs at each of three forced decisions | gain_error_pct, vx_start_mv |
| residue | benches/residue.sp | one stage over 0.8 V of output | inl_mv |
| timing | benches/timing.sp | a 1.2 V residue | fire_ns, overshoot_mv |
| power | benches/power.sp | whole converter with the gate-level controller, two frames after the first | total_uw |
| testmode | python/unazca/testmode_bench.py | the tester's bisection on VTEST at six inputs and three forced decisions, the direct residues in the same runs, and the comparator's own search | gain_error_pct, offset_error_mv |

Benches feed VIN through 1 kOhm, each reference through 100 Ohm with 100 pF at the pin, CLK with 1 ns edges through 50 Ohm, and IBIAS as 1 uA with 10 MOhm and 1 pF. Every ngspice run uses one thread and saves only the nodes that it measures. Short benches of the leaf cells are in benches/blocks/.

CPU time of one run on this machine, one thread each, from `rusage` in the run logs:

| bench | simulated time | CPU minutes, tt |
|---|---|---|
| convert | 136 us | 24.9 (ss_cold 27.4, ff_hot 24.1) |
| testmode | 4 processes of 42 to 74 us | about 24 for each of the three longer processes |
| power | 65 us, gate-level controller | about 15 at reltol 1e-3 |
| stage, per sample | 7 us | about 6 |
| residue, timing | 18 us, 1 us | about 5, 2 |

The whole-converter benches are slower than the plan's 1.5 CPU minutes per frame. Each phase edge costs about 700 time points in its first 40 ns, because the phase generator, the switch drivers and the comparators switch in sequence with sharp edges, and the residue must be settled to reltol 1e-4. A ramp costs only a few points. The idle cycles cost about 190 points per microsecond, most of them at the clock edges.

## Repository

xschem/ holds the leaf cells and the scripts that type them out, spice/ the levels above, rtl/ the controller, benches/ the decks, python/unazca/ the trim arithmetic, the tester procedure and the report scripts of the command benches, scripts/ the controller's synthesis and the block diagram, signoff/ the configuration and the pending list, doc/ the design review and the design failures, and tests/ the pytest suite with cases/ and fixtures/.
