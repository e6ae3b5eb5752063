#!/usr/bin/env python3
"""Types out the stage, residue and timing decks.

The decks drive zcstage cells, each loaded by the next, with the phase timing of
phasegen as ideal sources (1 ns edges through 100 ohm). Run from the project root:
python3 benches/stage_benches.py
"""

import pathlib
import sys

EDGE = 1e-9
HALF = 500e-9
PERIOD = 1e-6

# phase offsets after an amplify request rises or falls
SAMPE_FALL, SAMP_FALL, AMP_RISE = 1e-9, 4e-9, 8e-9
PRESET_FALL = AMP_RISE + EDGE + 15e-9
RAMP_RISE = PRESET_FALL + 2e-9
RAMP_FALL, AMP_FALL, SAMP_RISE = 1e-9, 8e-9, 12e-9

# the bias wakes with the enable one clock cycle before the first ramp, as in a frame
ENABLE = 10e-9


def ns(t):
    return f"{t * 1e9:.3f}n"


class Wave:
    """Logic waveform as (time, level) steps, written as PWL with 1 ns edges."""

    def __init__(self, start):
        self.steps = [(0.0, start)]

    def set(self, t, level):
        if level != self.level_at(t):
            self.steps.append((t, level))
            self.steps.sort()

    def level_at(self, t):
        level = self.steps[0][1]
        for time, value in self.steps:
            if time <= t:
                level = value
        return level

    def pwl(self, high="{vdd}"):
        def value(level):
            return high if level else "0"

        points = [f"0 {value(self.steps[0][1])}"]
        previous = self.steps[0][1]
        for time, level in self.steps[1:]:
            if level == previous:
                continue
            points.append(f"{ns(time)} {value(previous)}")
            points.append(f"{ns(time + EDGE)} {value(level)}")
            previous = level
        return " ".join(points)


def combine(a, b, op):
    times = sorted({t for t, _ in a.steps} | {t for t, _ in b.steps})
    wave = Wave(op(a.level_at(0), b.level_at(0)))
    for t in times:
        wave.set(t, op(a.level_at(t), b.level_at(t)))
    return wave


class Phases:
    """Phase signals of one stage from its amplify windows."""

    def __init__(self, windows):
        # start as after an amplify phase, so that every booster sees an off phase and
        # charges its boot capacitor before it first turns on
        self.sampe, self.samp = Wave(0), Wave(0)
        self.amp, self.preset, self.ramp = Wave(0), Wave(1), Wave(0)
        self.samp.set(SAMP_RISE, 1)
        self.sampe.set(SAMP_RISE, 1)
        for start, stop in windows:
            self.sampe.set(start + SAMPE_FALL, 0)
            self.samp.set(start + SAMP_FALL, 0)
            self.amp.set(start + AMP_RISE, 1)
            self.preset.set(start + PRESET_FALL, 0)
            self.ramp.set(start + RAMP_RISE, 1)
            self.ramp.set(stop + RAMP_FALL, 0)
            self.amp.set(stop + AMP_FALL, 0)
            self.preset.set(stop + AMP_FALL, 1)
            self.samp.set(stop + SAMP_RISE, 1)
            self.sampe.set(stop + SAMP_RISE, 1)


def source(lines, name, wave, high="{vdd}"):
    lines.append(f"v{name} {name}_drive 0 pwl({wave.pwl(high)})")
    lines.append(f"rdrive_{name} {name}_drive {name} 100")


def common(lines, third=False):
    lines += [
        "* the residue must be resolved to about 10 uV, which the default tolerances miss",
        ".options reltol=1e-5",
        "",
        "vvdd vdd 0 {vdd}",
        "",
        "* references through 100 ohm, 100 pF at the pin",
        "vrefp refp_drive 0 1.3",
        "rrefp refp_drive vrefp 100",
        "crefp vrefp 0 100p",
        "vcm cm_drive 0 0.8",
        "rcm cm_drive vcm 100",
        "ccm vcm 0 100p",
        "vrefn refn_drive 0 0.3",
        "rrefn refn_drive vrefn 100",
        "crefn vrefn 0 100p",
        "",
        "* bias current sink with its own impedance",
        "ibias ibias 0 1u",
        "rbias ibias 0 10meg",
        "cbias ibias 0 1p",
        "xbias ibias bias_en vbp vbpc vbn vdd 0 biasgen",
        "",
        "* stages, each loaded by the next",
        "xa in_a out_b out_a vcm vrefp vrefn sampe_a samp_a amp_a preset_a ramp_a loopen_a",
        "+ 0 0 frc_a fhi_a flo_a vbp vbpc vbn vdd 0 zcstage",
        "xb in_b out_a out_b vcm vrefp vrefn sampe_b samp_b amp_b preset_b ramp_b loopen_b",
        "+ 0 0 frc_b fhi_b flo_b vbp vbpc vbn vdd 0 zcstage",
    ]
    if third:
        lines += [
            "xc in_c out_b out_c vcm vrefp vrefn sampe_c samp_c 0 vdd 0 samp_c",
            "+ 0 0 0 0 0 vbp vbpc vbn vdd 0 zcstage",
        ]
    lines += [
        "",
        "* sub-adc comparator inputs on each stage input: strongarm input pair in reset",
        ".subckt cmpload in vdd",
        "xm vdd in tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ct tail 0 5f",
        ".ends",
    ]
    for stage in "abc" if third else "ab":
        lines += [f"xl{stage}1 in_{stage} vdd cmpload", f"xl{stage}2 in_{stage} vdd cmpload"]
    lines += [
        "",
        "* input through 1 kohm and the bootstrapped switch",
        "rvin vin_drive vin 1k",
        "xboot vin in_a boot vdd 0 bootsw",
    ]


def stimuli(lines, windows_a, windows_b, track, decisions_a, decisions_b, enable_at, third=False):
    a, b = Phases(windows_a), Phases(windows_b)
    loopen_a = combine(a.samp, track, lambda s, t: s and not t)
    boot = combine(a.samp, track, lambda s, t: s and t)
    enable = Wave(0)
    enable.set(enable_at, 1)
    lines.append("")
    lines.append("* phase signals with the phasegen timing")
    for stage, phases, loopen in (("a", a, loopen_a), ("b", b, b.samp)):
        source(lines, f"sampe_{stage}", phases.sampe)
        source(lines, f"samp_{stage}", phases.samp)
        source(lines, f"amp_{stage}", phases.amp)
        source(lines, f"preset_{stage}", phases.preset)
        source(lines, f"ramp_{stage}", phases.ramp)
        source(lines, f"loopen_{stage}", loopen)
    if third:
        c = Phases([])
        source(lines, "sampe_c", c.sampe)
        source(lines, "samp_c", c.samp)
    source(lines, "boot", boot)
    source(lines, "bias_en", enable)
    lines.append("")
    lines.append("* forced decisions")
    for stage, decisions in (("a", decisions_a), ("b", decisions_b)):
        high, low = Wave(0), Wave(0)
        for t, d in decisions:
            high.set(t, 1 if d > 0 else 0)
            low.set(t, 1 if d < 0 else 0)
        source(lines, f"fhi_{stage}", high)
        source(lines, f"flo_{stage}", low)
        lines.append(f"vfrc_{stage} frc_{stage} 0 {{vdd}}")


def vin_source(lines, values):
    points = " ".join(f"{ns(t)} {v:.4f}" for t, v in values)
    lines.append(f"vvin vin_drive 0 pwl({points})")


def stage_deck():
    start = PERIOD
    # forced decision and input of stage a, forced decision of stage b: every decision
    # of each stage sees two inputs at least 0.14 V apart, every residue lies in 0.52 to 1.08 V
    plan = [
        (-1, 0.47, -1), (-1, 0.68, +1), (0, 0.72, 0),
        (0, 0.86, +1), (+1, 1.09, 0), (+1, 0.90, -1),
    ]
    windows_a, windows_b, decisions_a, decisions_b = [], [], [], []
    for k, (da, _, db) in enumerate(plan):
        t = start + k * PERIOD
        windows_a.append((t, t + HALF))
        windows_b.append((t + HALF, t + PERIOD))
        decisions_a.append((t, da))
        decisions_b.append((t + HALF, db))
    vin_points = [(0.0, plan[0][1])]
    for k, (_, v, _) in enumerate(plan[1:]):
        t = start + k * PERIOD + 0.1e-6
        vin_points.append((t, vin_points[-1][1]))
        vin_points.append((t + 10e-9, v))
    stop = start + len(plan) * PERIOD

    lines = ["* zcstage gain, stage a into b into c, three forced decisions each", ""]
    common(lines, third=True)
    vin_source(lines, vin_points)
    stimuli(lines, windows_a, windows_b, Wave(1), decisions_a, decisions_b, ENABLE, third=True)

    control = [
        "",
        ".control",
        "set num_threads=1",
        "save v(out_a) v(out_b) v(in_b) v(vcm) v(xa.x) v(xb.x)",
        f"tran 5n {ns(stop)}",
        "let failed = 0",
        "let vxa = v(vcm) - v(xa.x)",
        "let vxb = v(vcm) - v(xb.x)",
    ]
    for k in range(len(plan)):
        t = start + k * PERIOD
        for name, expr, at in (
            (f"oa{k}", "v(out_a)", t + HALF - 1e-9),
            (f"ib{k}", "v(in_b)", t + HALF - 1e-9),
            (f"ob{k}", "v(out_b)", t + PERIOD - 1e-9),
            (f"xa{k}", "vxa", t + RAMP_RISE),
            (f"xb{k}", "vxb", t + HALF + RAMP_RISE),
        ):
            control.append(f"let {name} = 1e30")
            control.append(f"meas tran {name} find {expr} at={ns(at)}")
            control.append(f"if {name} > 1e29")
            control.append("  let failed = failed + 1")
            control.append("end")
    gains = []
    for d in (-1, 0, 1):
        i, j = [k for k, p in enumerate(plan) if p[0] == d]
        gains.append((f"a{d:+d}", f"(oa{j} - oa{i}) / ({plan[j][1]} - {plan[i][1]})"))
    for d in (-1, 0, 1):
        i, j = [k for k, p in enumerate(plan) if p[2] == d]
        gains.append((f"b{d:+d}", f"(ob{j} - ob{i}) / (ib{j} - ib{i})"))
    control.append("let worst = 0")
    for i, (label, g) in enumerate(gains):
        control.append(f"let g{i} = {g}")
        control.append(f"echo gain_{label.replace('+', 'p').replace('-', 'm')} = $&g{i}")
        control.append(f"let e{i} = abs(g{i} / 2 - 1) * 100")
        control.append(f"if e{i} > worst")
        control.append(f"  let worst = e{i}")
        control.append("end")
    control.append("let vxmin = 1e30")
    for k in range(len(plan)):
        for stage in "ab":
            control.append(f"if x{stage}{k} < vxmin")
            control.append(f"  let vxmin = x{stage}{k}")
            control.append("end")
    control += [
        "let vxmin_mv = vxmin * 1000",
        "if failed = 0",
        "  echo gain_error_pct = $&worst",
        "  echo vx_start_mv = $&vxmin_mv",
        "else",
        "  echo measurements failed: $&failed",
        "end",
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def residue_deck():
    start = PERIOD
    inputs = [0.6 + 0.025 * k for k in range(17)]
    windows_a = [(start + k * PERIOD, start + k * PERIOD + HALF) for k in range(len(inputs))]
    vin_points = [(0.0, inputs[0])]
    for k, v in enumerate(inputs[1:]):
        t = start + k * PERIOD + 0.1e-6
        vin_points.append((t, vin_points[-1][1]))
        vin_points.append((t + 10e-9, v))
    stop = windows_a[-1][1]

    lines = ["* zcstage residue linearity, stage a with d = 0 loaded by stage b", ""]
    common(lines)
    vin_source(lines, vin_points)
    stimuli(lines, windows_a, [], Wave(1), [(0.0, 0)], [(0.0, 0)], ENABLE)
    control = [
        "",
        ".control",
        "set num_threads=1",
        "save v(out_a)",
        f"tran 5n {ns(stop)}",
        "let failed = 0",
        f"let vin = vector({len(inputs)})",
        f"let res = vector({len(inputs)})",
    ]
    for k, (v, (_, stop_k)) in enumerate(zip(inputs, windows_a)):
        control += [
            f"let r{k} = 1e30",
            f"meas tran r{k} find v(out_a) at={ns(stop_k - 1e-9)}",
            f"if r{k} > 1e29",
            "  let failed = failed + 1",
            "end",
            f"let vin[{k}] = {v:.4f}",
            f"let res[{k}] = r{k}",
        ]
    control += [
        "let n = length(vin)",
        "let mx = mean(vin)",
        "let my = mean(res)",
        "let slope = mean((vin - mx) * (res - my)) / mean((vin - mx) * (vin - mx))",
        "let fit = my + slope * (vin - mx)",
        "let inl = vecmax(abs(res - fit)) * 1000",
        "let span = (res[n - 1] - res[0]) * 1000",
        "if failed = 0",
        "  echo inl_mv = $&inl",
        "  echo residue_gain = $&slope",
        "  echo residue_span_mv = $&span",
        "else",
        "  echo measurements failed: $&failed",
        "end",
        "print res - fit",
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def timing_deck():
    phase = PERIOD
    lines = ["* zcstage firing time and overshoot, 1.2 V residue", ""]
    common(lines)
    vin_source(lines, [(0.0, 1.0)])
    stimuli(lines, [(phase, phase + HALF)], [], Wave(1), [(0.0, 0)], [(0.0, 0)], ENABLE)
    stop = phase + HALF
    control = [
        "",
        ".control",
        "set num_threads=1",
        "save v(out_a) v(xa.x) v(vcm) v(xa.fire) v(vdd)",
        f"tran 1n {ns(stop)}",
        "let failed = 0",
        "let half = v(vdd)[0] / 2",
        "let tfire = 1e30",
        f"meas tran tfire when v(xa.fire)=$&half rise=1 from={ns(phase)}",
        "let ocross = 1e30",
        f"meas tran ocross find v(out_a) when v(xa.x)=v(vcm) rise=1 from={ns(phase + RAMP_RISE)}",
        "let ofinal = 1e30",
        f"meas tran ofinal find v(out_a) at={ns(stop - 1e-9)}",
        "if tfire > 1e29",
        "  let failed = failed + 1",
        "end",
        "if ocross > 1e29",
        "  let failed = failed + 1",
        "end",
        "if ofinal > 1e29",
        "  let failed = failed + 1",
        "end",
        f"let fire_ns = (tfire - {phase:.3e}) * 1e9",
        "let overshoot_mv = (ofinal - ocross) * 1000",
        "let residue_v = ofinal",
        "if failed = 0",
        "  echo fire_ns = $&fire_ns",
        "  echo overshoot_mv = $&overshoot_mv",
        "  echo residue_v = $&residue_v",
        "else",
        "  echo measurements failed: $&failed",
        "end",
        "rusage totaltime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def write(path, text):
    path.write_text(text)


def main():
    root = pathlib.Path(__file__).resolve().parent
    write(root / "stage.sp", stage_deck())
    write(root / "residue.sp", residue_deck())
    write(root / "timing.sp", timing_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
