#!/usr/bin/env python3
"""Types out the stage, residue and timing decks.

Each deck runs the analog core (phase generator, both stages, their comparators on the
ladder, the input switch) from a clock and slow mode inputs shaped as the controller
drives them. Run from the project root: python3 benches/stage_benches.py
"""

import pathlib
import sys

PERIOD = 1e-6
HALF = 500e-9
EDGE = 1e-9
FIRST_RISE = 500e-9

# the controller's buffered outputs follow the clock edge
MODE_DELAY = 1e-9

# bench cycle 0 is the last cycle of a frame before, cycles 1 to 14 idle, cycle 15 wakes the bias
IDLE_CYCLES = 14
WAKE = 1 + IDLE_CYCLES
FIRST = WAKE + 1

# the input moves while stage A holds, well clear of both clock edges
VIN_MOVE = 100e-9

STEP_LIMIT = 2.5e-9

# bench references and ladder taps, stage B's comparators decide on the tap values
VREFP, VCM, VREFN = 1.3, 0.8, 0.3
THI, TLO = 0.90, 0.65
OVERSHOOT = 0.03


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + HALF


def ns(t):
    return f"{t * 1e9:.3f}n"


class Wave:
    """Logic level as steps, written as a PWL with 1 ns edges."""

    def __init__(self, start):
        self.steps = [(0.0, start)]

    def set(self, t, level):
        self.steps.append((t, level))
        self.steps.sort()

    def pwl(self):
        points = [f"0 {'{vdd}' if self.steps[0][1] else '0'}"]
        previous = self.steps[0][1]
        for time, level in self.steps[1:]:
            if level == previous:
                continue
            points.append(f"{ns(time)} {'{vdd}' if previous else '0'}")
            points.append(f"{ns(time + EDGE)} {'{vdd}' if level else '0'}")
            previous = level
        return " ".join(points)


class Controller:
    """Slow mode inputs from the amplify cycles of each stage, changed as the controller does.

    RUNA and the forced decision change at the falling edge before stage A amplifies, RUNB
    at the rising edge before stage B amplifies, TRACK at falling edges and BIAS_EN at
    rising edges.
    """

    def __init__(self, cycles, wake=WAKE):
        self.cycles = cycles
        self.wake = wake
        self.a, self.b, self.loop = set(), set(), set()
        self.decisions = {}

    def amplify_a(self, cycle, decision):
        self.a.add(cycle)
        self.decisions[cycle] = decision

    def amplify_b(self, cycle, loaded_by_a):
        self.b.add(cycle)
        if loaded_by_a:
            self.loop.add(cycle)

    def waves(self):
        runa, runb, track, bias = Wave(1), Wave(1), Wave(0), Wave(1)
        frc, fhi, flo = Wave(1), Wave(0), Wave(0)

        # last cycle of the frame before: both stages amplify, stage A tracks after it
        track.set(fall(0) + MODE_DELAY, 1)
        runa.set(fall(0) + MODE_DELAY, 0)
        bias.set(rise(1) + MODE_DELAY, 0)
        runb.set(rise(1) + MODE_DELAY, 0)
        bias.set(rise(self.wake) + MODE_DELAY, 1)

        for cycle in range(self.wake, self.cycles):
            at = fall(cycle) + MODE_DELAY
            runa.set(at, int(cycle + 1 in self.a))
            track.set(at, int(cycle not in self.loop))
            decision = self.decisions.get(cycle + 1, 0)
            fhi.set(at, int(decision > 0))
            flo.set(at, int(decision < 0))
            runb.set(rise(cycle) + MODE_DELAY, int(cycle in self.b))
        return {"runa": runa, "runb": runb, "track": track, "bias_en": bias,
                "frc": frc, "fhi": fhi, "flo": flo}


def header(lines, title, spice="../spice"):
    lines += [
        title,
        "",
        f".include {spice}/unazca_core.spice",
        "",
        "* the residue must be resolved to about 10 uV, and at reltol 1e-4 the detector fired",
        "* before the summing node reached VCM",
        ".options reltol=1e-5",
        "",
        "* the residue forms on ramps of 500 ns, where a long step once let a detector fire early",
        f".param step_max = {STEP_LIMIT * 1e9:g}n",
        ".csparam step_limit = {step_max}",
        "",
        "vvdd vdd 0 {vdd}",
        "",
        "* references through 100 ohm, 100 pF at the pin",
        f"vrefp refp_drive 0 {VREFP}",
        "rrefp refp_drive refp 100",
        "crefp refp 0 100p",
        f"vcm cm_drive 0 {VCM}",
        "rcm cm_drive cm 100",
        "ccm cm 0 100p",
        f"vrefn refn_drive 0 {VREFN}",
        "rrefn refn_drive refn 100",
        "crefn refn 0 100p",
        "",
        "* bias current drawn from a pfet diode on chip",
        "ibias ibias 0 1u",
        "ribias ibias 0 10meg",
        "cibias ibias 0 1p",
        "",
        "* clock with 1 ns edges through 50 ohm",
        f"vclk clk_drive 0 pulse(0 {{vdd}} {ns(FIRST_RISE)} 1n 1n 499n 1u)",
        "rclk clk_drive clk 50",
        "",
        "* idle test pin, test mode and swap off",
        "vvtest vtest_drive 0 0.8",
        "rvtest vtest_drive vtest 1k",
        "vtest test_drive 0 0",
        "rtest test_drive test 50",
        "vswap swap_drive 0 0",
        "rswap swap_drive swap 50",
        "",
        "xcore vin refp cm refn ibias clk vtest bias_en runa runb track frc fhi flo test swap",
        "+ hia loa hib lob vdd 0 unazca_core",
    ]


def mode_sources(lines, controller):
    lines += ["", "* controller outputs through 50 ohm"]
    for name, wave in controller.waves().items():
        lines.append(f"v{name} {name}_drive 0 pwl({wave.pwl()})")
        lines.append(f"r{name} {name}_drive {name} 50")


def vin_source(lines, first, moves):
    """VIN through 1 kohm, moved to each value while stage A holds."""
    points = [f"0 {first:.4f}"]
    level = first
    for t, v in moves:
        points.append(f"{ns(t)} {level:.4f}")
        points.append(f"{ns(t + 10e-9)} {v:.4f}")
        level = v
    lines += ["", "* input through 1 kohm", f"vvin vin_drive 0 pwl({' '.join(points)})",
              "rvin vin_drive vin 1k"]


def control_start(lines, saves, stop):
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        "echo step limit $&step_limit",
        f"tran 1n {ns(stop)} 0 $&step_limit",
        "let failed = 0",
        "let half = v(vdd)[0] / 2",
    ]


def measure(lines, name, spec):
    lines += [
        f"let {name} = 1e30",
        f"meas tran {name} {spec}",
        f"if {name} gt 1e29",
        "  let failed = failed + 1",
        "end",
    ]


def control_end(lines, figures):
    if figures:
        lines.append("if failed = 0")
        lines += [f"  echo {figure} = $&{value}" for figure, value in figures]
        lines.append("else")
    else:
        lines.append("if failed gt 0")
    lines += [
        "  echo measurements failed: $&failed",
        "end",
        "rusage time",
        ".endc",
        ".end",
    ]


def stage_plan():
    """Forced decision of stage A, its input, and the decision that stage B must take.

    Stage B decides freely on its own comparators, so each of its inputs sits at least
    50 mV inside its decision band, and 150 mV above THI, where the strobe kick on CMPIN
    raises the threshold.
    """
    return _plan(((0, 0.70, 0), (+1, 1.06, +1), (-1, 0.58, -1),
                  (0, 1.16, +1), (+1, 0.48, -1), (-1, 0.82, 0)))


def model_plan():
    """The stage plan with stage B's d = -1 inputs 60 mV lower and its upper d = 0 input at 0.76 V.

    The stage's offset lifts every residue by 50 to 80 mV against the plan's 30 mV, which leaves
    each of stage B's inputs 70 mV or more inside its band, and a feedback capacitor 10% small
    moves the outer residues 20 mV further out.
    """
    return _plan(((0, 0.70, 0), (+1, 1.06, +1), (-1, 0.52, -1),
                  (0, 1.16, +1), (+1, 0.42, -1), (-1, 0.76, 0)))


def _plan(entries):
    plan = []
    for decision_a, residue, decision_b in entries:
        vin = (residue - OVERSHOOT + VCM + decision_a * (VREFP - VCM)) / 2
        plan.append((decision_a, round(vin, 4), decision_b))
    return plan


def stage_deck():
    lines, plan = _stage_run("* zcstage gain, stages a and b in the core, three decisions each", stage_plan(), WAKE)

    # stage b's own decisions must be those planned, or its pairs mix decisions
    for k, (_, _, decision_b) in enumerate(plan):
        lines += [
            f"let db{k} = (hb{k} gt half) - (lb{k} gt half) * (hb{k} lt half)",
            f"if db{k} ne {decision_b}",
            "  let failed = failed + 1",
            f"  echo stage b took $&db{k} at input $&ib{k}, planned {decision_b}",
            "end",
        ]
    _points(lines, plan)

    gains = []
    for d in (-1, 0, 1):
        i, j = [k for k, p in enumerate(plan) if p[0] == d]
        gains.append((f"a{d:+d}", f"(oa{j} - oa{i}) / (ia{j} - ia{i})"))
    for d in (-1, 0, 1):
        i, j = [k for k, p in enumerate(plan) if p[2] == d]
        gains.append((f"b{d:+d}", f"(ob{j} - ob{i}) / (ib{j} - ib{i})"))
    lines.append("let worst = 0")
    for i, (label, gain) in enumerate(gains):
        name = label.replace("+", "p").replace("-", "m")
        lines += [
            f"let g{i} = {gain}",
            f"echo gain_{name} = $&g{i}",
            f"let e{i} = abs(g{i} / 2 - 1) * 100",
            f"if e{i} gt worst",
            f"  let worst = e{i}",
            "end",
        ]
    lines.append("let vxmin = 1e30")
    for k in range(len(plan)):
        for stage in "ab":
            lines += [f"if x{stage}{k} lt vxmin", f"  let vxmin = x{stage}{k}", "end"]
    lines.append("let vxmin_mv = vxmin * 1000")
    control_end(lines, [("gain_error_pct", "worst"), ("vx_start_mv", "vxmin_mv")])
    return "\n".join(lines) + "\n"


def model_stage_deck():
    """The stage points for the model, after one idle cycle, with stage B's decisions as taken."""
    lines, plan = _stage_run("* zcstage points for the model, one idle cycle before the wake", model_plan(), 2,
                               spice="../../spice")
    for k in range(len(plan)):
        lines.append(f"let db{k} = (hb{k} gt half) - (lb{k} gt half) * (hb{k} lt half)")
    _points(lines, plan)
    control_end(lines, [])
    return "\n".join(lines) + "\n"


def _stage_run(title, plan, wake, spice="../spice"):
    first = wake + 1
    cycles = [first + 2 * k for k in range(len(plan))]
    controller = Controller(cycles[-1] + 2, wake)
    for cycle, (decision_a, _, _) in zip(cycles, plan):
        controller.amplify_a(cycle, decision_a)
        controller.amplify_b(cycle, loaded_by_a=True)
    stop = rise(cycles[-1] + 1)

    lines = []
    header(lines, title, spice)
    lines += ["", "* the step limit bounds the error on the ramps, and the six gains moved by at most",
              "* 0.015% between trtol 7 and 20 with bypass, which takes a fifth fewer time points", ".options trtol=20"]
    mode_sources(lines, controller)
    vin_source(lines, plan[0][1], [(rise(c - 1) + VIN_MOVE, p[1]) for c, p in zip(cycles[1:], plan[1:])])

    saves = ["v(vdd)", "v(cm)", "v(hib)", "v(lob)", "v(xcore.ina)", "v(xcore.outa)", "v(xcore.inb)",
             "v(xcore.outb)", "v(xcore.xa.x)", "v(xcore.xb.x)", "v(xcore.ramp_a)", "v(xcore.ramp_b)"]
    control_start(lines, saves, stop)
    lines += ["let vxa = v(cm) - v(xcore.xa.x)", "let vxb = v(cm) - v(xcore.xb.x)"]
    for k, cycle in enumerate(cycles):
        measure(lines, f"ia{k}", f"find v(xcore.ina) at={ns(rise(cycle) - 1e-9)}")
        measure(lines, f"oa{k}", f"find v(xcore.outa) at={ns(fall(cycle) - 1e-9)}")
        measure(lines, f"ib{k}", f"find v(xcore.inb) at={ns(fall(cycle) - 1e-9)}")
        measure(lines, f"ob{k}", f"find v(xcore.outb) at={ns(rise(cycle + 1) - 1e-9)}")
        measure(lines, f"hb{k}", f"find v(hib) at={ns(rise(cycle + 1) - 1e-9)}")
        measure(lines, f"lb{k}", f"find v(lob) at={ns(rise(cycle + 1) - 1e-9)}")
        measure(lines, f"ra{k}", f"when v(xcore.ramp_a)=$&half rise=1 from={ns(rise(cycle))} to={ns(fall(cycle))}")
        measure(lines, f"rb{k}", f"when v(xcore.ramp_b)=$&half rise=1 from={ns(fall(cycle))} to={ns(rise(cycle + 1))}")
        measure(lines, f"xa{k}", f"find vxa at=$&ra{k}")
        measure(lines, f"xb{k}", f"find vxb at=$&rb{k}")
    return lines, plan


def _points(lines, plan):
    """The raw points, from which the model bench fits each stage."""
    lines.append("if failed = 0")
    for k, (decision_a, _, _) in enumerate(plan):
        lines += [f"  echo point a {k} {decision_a} $&ia{k} $&oa{k}", f"  echo point b {k} $&db{k} $&ib{k} $&ob{k}"]
    lines.append("end")


def residue_deck():
    inputs = [0.6 + 0.025 * k for k in range(17)]
    cycles = [FIRST + k for k in range(len(inputs))]
    controller = Controller(cycles[-1] + 1)
    for cycle in cycles:
        controller.amplify_a(cycle, 0)
    stop = fall(cycles[-1])

    lines = []
    header(lines, "* zcstage residue linearity, stage a at d = 0 loaded by stage b sampling")
    mode_sources(lines, controller)
    vin_source(lines, inputs[0], [(rise(c - 1) + VIN_MOVE, v) for c, v in zip(cycles[1:], inputs[1:])])

    control_start(lines, ["v(vdd)", "v(xcore.ina)", "v(xcore.outa)"], stop)
    lines += [f"let vin = vector({len(inputs)})", f"let res = vector({len(inputs)})"]
    for k, cycle in enumerate(cycles):
        measure(lines, f"i{k}", f"find v(xcore.ina) at={ns(rise(cycle) - 1e-9)}")
        measure(lines, f"r{k}", f"find v(xcore.outa) at={ns(fall(cycle) - 1e-9)}")
        lines += [f"let vin[{k}] = i{k}", f"let res[{k}] = r{k}"]
    lines += [
        "let n = length(vin)",
        "let mx = mean(vin)",
        "let my = mean(res)",
        "let slope = mean((vin - mx) * (res - my)) / mean((vin - mx) * (vin - mx))",
        "let fit = my + slope * (vin - mx)",
        "let inl = vecmax(abs(res - fit)) * 1000",
        "let span = (res[n - 1] - res[0]) * 1000",
        "print res - fit",
    ]
    control_end(lines, [("inl_mv", "inl"), ("residue_gain", "slope"), ("residue_span_mv", "span")])
    return "\n".join(lines) + "\n"


def timing_deck():
    # d = 0 at 1.0 V gives a 1.2 V residue plus the overshoot
    cycle = FIRST
    controller = Controller(cycle + 1)
    controller.amplify_a(cycle, 0)
    stop = fall(cycle)

    lines = []
    header(lines, "* zcstage firing time and overshoot, 1.2 V residue after an idle frame")
    mode_sources(lines, controller)
    vin_source(lines, 1.0, [])

    saves = ["v(vdd)", "v(clk)", "v(cm)", "v(xcore.outa)", "v(xcore.xa.x)", "v(xcore.xa.fire)",
             "v(xcore.ramp_a)"]
    control_start(lines, saves, stop)
    measure(lines, "tclk", f"when v(clk)=$&half rise=1 from={ns(rise(cycle) - 5e-9)}")
    measure(lines, "tramp", f"when v(xcore.ramp_a)=$&half rise=1 from={ns(rise(cycle))} to={ns(stop)}")
    measure(lines, "ofinal", f"find v(xcore.outa) at={ns(stop - 1e-9)}")

    # a detector that does not fire within the phase is given the phase end, which fails the row
    lines += [
        "let tfire = 1e30",
        f"meas tran tfire when v(xcore.xa.fire)=$&half rise=1 from={ns(rise(cycle))} to={ns(stop)}",
        "if tfire gt 1e29",
        "  echo detector did not fire within the phase",
        f"  let tfire = {stop:.6e}",
        "end",
        "let fire_ns = (tfire - tclk) * 1e9",
        "if failed = 0",
        "  echo fire_ns = $&fire_ns",
        "  echo residue_v = $&ofinal",
        "end",
    ]
    measure(lines, "ocross", "find v(xcore.outa) when v(xcore.xa.x)=v(cm) rise=1 from=$&tramp")
    lines.append("let overshoot_mv = (ofinal - ocross) * 1000")
    control_end(lines, [("overshoot_mv", "overshoot_mv")])
    return "\n".join(lines) + "\n"


def main():
    root = pathlib.Path(__file__).resolve().parent
    (root / "stage.sp").write_text(stage_deck())
    (root / "model" / "stage.sp").write_text(model_stage_deck())
    (root / "residue.sp").write_text(residue_deck())
    (root / "timing.sp").write_text(timing_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
