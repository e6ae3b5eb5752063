import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDD = 1.8
VCM = 0.8
OVERSHOOT = 0.03

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

CORE_PORTS = ("VIN VREFP VCM VREFN IBIAS CLK VTEST BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP "
              "HIA LOA HIB LOB VDD VSS")

# stage a's forced decision, its input and stage b's planned decision, as in each deck
STAGE_PLAN = [(0, 0.735, 0), (1, 1.165, 1), (-1, 0.425, -1), (0, 0.965, 1), (1, 0.875, -1), (-1, 0.545, 0)]
MODEL_PLAN = [(0, 0.735, 0), (1, 1.165, 1), (-1, 0.395, -1), (0, 0.965, 1), (1, 0.845, -1), (-1, 0.515, 0)]
STAGE_FIRST, MODEL_FIRST, SINGLE_FIRST = 16, 3, 16
RESIDUE_INPUTS = [0.6 + 0.025 * k for k in range(17)]


def rise(cycle):
    return (cycle + 0.5) * 1e-6


def fall(cycle):
    return (cycle + 1) * 1e-6


def held(points):
    """PWL that holds each (time, value) for 3 ns either side."""
    text = []
    for t, v in sorted(points):
        text.append(f"{(t - 3e-9) * 1e9:.3f}n {v:.6f} {(t + 3e-9) * 1e9:.3f}n {v:.6f}")
    return f"pwl(0 {sorted(points)[0][1]:.6f} " + " ".join(text) + ")"


def pulses(times):
    text = ["0 0"]
    for t in sorted(times):
        text.append(f"{(t - 0.5e-9) * 1e9:.3f}n 0 {(t + 0.5e-9) * 1e9:.3f}n {VDD} "
                    f"{(t + 100e-9) * 1e9:.3f}n {VDD} {(t + 101e-9) * 1e9:.3f}n 0")
    return "pwl(" + " ".join(text) + ")"


def stub_core(nodes, x_a, x_b, fire=None, fire_b=None):
    """Stand-in for the core that plays known waveforms on the nodes that the decks measure."""
    lines = [".subckt stub_x_a vss", f"vx x vss {x_a}"]
    lines.append(f"vfire fire vss {fire}" if fire else "rfire fire vss 1k")
    lines += [".ends", ".subckt stub_x_b vss", f"vx x vss {x_b}"]
    lines.append(f"vfire fire vss {fire_b}" if fire_b else "rfire fire vss 1k")
    lines += [".ends"]
    lines.append(f".subckt unazca_core {CORE_PORTS}")
    for port in CORE_PORTS.split()[:-1]:
        lines.append(f"rport_{port} {port} VSS 1e9")
    for node, wave in nodes.items():
        lines.append(f"v{node} {node} VSS {wave}")
    lines += ["xa VSS stub_x_a", "xb VSS stub_x_b", ".ends unazca_core"]
    return "\n".join(lines) + "\n"


def run(deck, core, tmp_path):
    text = re.sub(r"^\.include \S+unazca_core\.spice$", lambda _: f".param vdd={VDD}\n" + core,
                  deck.read_text(), count=1, flags=re.MULTILINE)
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def stage_core(gain_a, gain_b, decisions_b=None, vx=None, drop_ramp_b=None, plan=STAGE_PLAN, first=STAGE_FIRST,
               fires=True):
    cycles = [first + 2 * k for k in range(len(plan))]
    ina, outa, outb, hib, lob, ramp_a, ramp_b, x_a, x_b = ([] for _ in range(9))
    for k, (cycle, (decision_a, vin, decision_b)) in enumerate(zip(cycles, plan)):
        residue = VCM + gain_a[decision_a] * (vin - VCM) - 0.5 * decision_a + OVERSHOOT
        second = VCM + gain_b[decision_b] * (residue - VCM) - 0.5 * decision_b + OVERSHOOT
        taken = decisions_b[k] if decisions_b else decision_b
        ina.append((rise(cycle) - 1e-9, vin))
        outa.append((fall(cycle) - 1e-9, residue))
        outb.append((rise(cycle + 1) - 1e-9, second))
        hib.append((rise(cycle + 1) - 1e-9, VDD if taken > 0 else 0))
        lob.append((rise(cycle + 1) - 1e-9, VDD if taken < 0 else 0))
        ramp_a.append(rise(cycle) + 25e-9)
        if k != drop_ramp_b:
            ramp_b.append(fall(cycle) + 25e-9)
        start = vx[k] if vx else 0.2
        x_a.append((rise(cycle) + 25e-9, VCM - start))
        x_b.append((fall(cycle) + 25e-9, VCM - 0.15))
    nodes = {"ina": held(ina), "outa": held(outa), "inb": held(outa),
             "outb": held(outb), "HIB": held(hib), "LOB": held(lob),
             "ramp_a": pulses(ramp_a), "ramp_b": pulses(ramp_b)}
    fire_a = pulses([t + 150e-9 for t in ramp_a]) if fires else None
    fire_b = pulses([t + 150e-9 for t in ramp_b]) if fires else None
    return stub_core(nodes, held(x_a), held(x_b), fire=fire_a, fire_b=fire_b)


def ideal(value=2.0):
    return {-1: value, 0: value, 1: value}


def deck_inputs(deck):
    """The levels that the deck's VIN source steps through."""
    text = deck.read_text()
    match = re.search(r"^vvin vin_drive 0 pwl\(([^)]*)\)", text, flags=re.MULTILINE)
    numbers = match.group(1).replace("\n+", " ").split()
    return [float(value) for value in numbers[1::2]][::2]


@pytest.mark.parametrize("deck, plan", [("stage.sp", STAGE_PLAN), ("model/stage.sp", MODEL_PLAN)])
def test_decks_follow_their_plans(deck, plan):
    assert deck_inputs(BENCHES / deck) == pytest.approx([vin for _, vin, _ in plan], abs=1e-9)


def test_residue_deck_steps_through_its_inputs():
    assert deck_inputs(BENCHES / "residue.sp") == pytest.approx(RESIDUE_INPUTS, abs=1e-9)


@pytest.mark.parametrize("plan, margin", [(STAGE_PLAN, 0.07), (MODEL_PLAN, 0.12)])
def test_plans_keep_stage_b_inside_its_bands(plan, margin):
    for column in (0, 2):
        for decision in (-1, 0, 1):
            assert [p[column] for p in plan].count(decision) == 2
    for decision in (-1, 0, 1):
        first, second = [p[1] for p in plan if p[0] == decision]
        assert abs(first - second) >= 0.1
    for decision_a, vin, decision_b in plan:
        residue = 2 * vin - VCM - decision_a * 0.5 + OVERSHOOT
        if decision_b < 0:
            assert residue <= 0.65 - margin
        elif decision_b > 0:
            assert residue >= 0.90 + 0.15
        else:
            assert 0.65 + 0.049 <= residue <= 0.90 - margin


@needs_ngspice
@pytest.mark.parametrize("stage", ["a", "b"])
def test_stage_gain_known_answer_in_both_orders(stage, tmp_path):
    bad = {-1: 2.0, 0: 2.004, 1: 2.0}
    good = {-1: 1.999, 0: 2.0, 1: 2.001}
    core = stage_core(bad, good) if stage == "a" else stage_core(good, bad)
    figures, log = run(BENCHES / "stage.sp", core, tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(0.2, abs=1e-4), log
    assert figures["vx_start_mv"] == pytest.approx(150, abs=0.01)


@needs_ngspice
def test_stage_gain_without_detector_firing(tmp_path):
    core = stage_core(ideal(), {-1: 2.0, 0: 2.0, 1: 1.997}, fires=False)
    figures, log = run(BENCHES / "stage.sp", core, tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-4), log


@needs_ngspice
def test_stage_gain_low_counts_as_error(tmp_path):
    figures, log = run(BENCHES / "stage.sp", stage_core(ideal(), {-1: 2.0, 0: 2.0, 1: 1.997}), tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-4), log
    assert figures["gain_bp1"] == pytest.approx(1.997, abs=1e-6)


@needs_ngspice
def test_top_plate_start_is_the_lowest(tmp_path):
    vx = [0.2, 0.18, 0.07, 0.3, 0.2, 0.25]
    figures, log = run(BENCHES / "stage.sp", stage_core(ideal(), ideal(), vx=vx), tmp_path)
    assert figures["vx_start_mv"] == pytest.approx(70, abs=0.01), log
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-4)


@needs_ngspice
def test_stage_b_wrong_decision_fails(tmp_path):
    decisions = [p[2] for p in STAGE_PLAN]
    decisions[3] = 0
    figures, log = run(BENCHES / "stage.sp", stage_core(ideal(), ideal(), decisions_b=decisions), tmp_path)
    assert "gain_error_pct" not in figures
    assert "measurements failed" in log


@needs_ngspice
def test_stage_missing_ramp_fails(tmp_path):
    figures, log = run(BENCHES / "stage.sp", stage_core(ideal(), ideal(), drop_ramp_b=4), tmp_path)
    assert "gain_error_pct" not in figures
    assert "measurements failed" in log


def model_points(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            found[words[1], int(words[2])] = (float(words[3]), float(words[4]), float(words[5]))
    return found


@needs_ngspice
def test_model_deck_prints_each_stage_point(tmp_path):
    gain_a, gain_b = {-1: 2.0, 0: 2.01, 1: 2.0}, {-1: 1.99, 0: 2.0, 1: 2.0}
    core = stage_core(gain_a, gain_b, plan=MODEL_PLAN, first=MODEL_FIRST)
    _, log = run(BENCHES / "model" / "stage.sp", core, tmp_path)
    found = model_points(log)
    assert len(found) == 12, log
    for k, (decision_a, vin, decision_b) in enumerate(MODEL_PLAN):
        residue = VCM + gain_a[decision_a] * (vin - VCM) - 0.5 * decision_a + OVERSHOOT
        second = VCM + gain_b[decision_b] * (residue - VCM) - 0.5 * decision_b + OVERSHOOT
        assert found["a", k] == pytest.approx((decision_a, vin, residue), abs=1e-6)
        assert found["b", k] == pytest.approx((decision_b, residue, second), abs=1e-6)


@needs_ngspice
def test_model_deck_takes_stage_b_decisions_as_found(tmp_path):
    decisions = [p[2] for p in MODEL_PLAN]
    decisions[5] = 1
    core = stage_core(ideal(), ideal(), decisions_b=decisions, plan=MODEL_PLAN, first=MODEL_FIRST)
    _, log = run(BENCHES / "model" / "stage.sp", core, tmp_path)
    found = model_points(log)
    assert [found["b", k][0] for k in range(len(MODEL_PLAN))] == decisions, log
    assert "measurements failed" not in log


@needs_ngspice
def test_model_deck_missing_ramp_fails(tmp_path):
    core = stage_core(ideal(), ideal(), drop_ramp_b=2, plan=MODEL_PLAN, first=MODEL_FIRST)
    _, log = run(BENCHES / "model" / "stage.sp", core, tmp_path)
    assert not model_points(log)
    assert "measurements failed" in log


def residue_core(bump_at=None, bump=0.0):
    ina, outa = [], []
    for k, vin in enumerate(RESIDUE_INPUTS):
        cycle = SINGLE_FIRST + k
        ina.append((rise(cycle) - 1e-9, vin))
        outa.append((fall(cycle) - 1e-9, 2 * vin - 0.77 + (bump if k == bump_at else 0)))
    return stub_core({"ina": held(ina), "outa": held(outa)}, "0.7", "0.7"), [v for _, v in outa]


def fitted_inl(inputs, outputs):
    n = len(inputs)
    mx, my = sum(inputs) / n, sum(outputs) / n
    slope = sum((x - mx) * (y - my) for x, y in zip(inputs, outputs)) / sum((x - mx) ** 2 for x in inputs)
    return max(abs(y - my - slope * (x - mx)) for x, y in zip(inputs, outputs)) * 1000


@needs_ngspice
@pytest.mark.parametrize("at", [2, 14])
def test_residue_inl_known_answer(at, tmp_path):
    core, outputs = residue_core(bump_at=at, bump=0.5e-3)
    figures, log = run(BENCHES / "residue.sp", core, tmp_path)
    assert figures["inl_mv"] == pytest.approx(fitted_inl(RESIDUE_INPUTS, outputs), abs=1e-4), log
    assert 0.4 < figures["inl_mv"] < 0.5
    assert figures["residue_gain"] == pytest.approx(2.0, abs=1e-3)


@needs_ngspice
def test_residue_straight_line_has_no_inl(tmp_path):
    core, _ = residue_core()
    figures, log = run(BENCHES / "residue.sp", core, tmp_path)
    assert figures["inl_mv"] == pytest.approx(0, abs=1e-4), log


@needs_ngspice
def test_residue_missing_output_fails(tmp_path):
    ina = [(rise(SINGLE_FIRST + k) - 1e-9, vin) for k, vin in enumerate(RESIDUE_INPUTS)]
    figures, log = run(BENCHES / "residue.sp", stub_core({"ina": held(ina)}, "0.7", "0.7"), tmp_path)
    assert "inl_mv" not in figures
    assert "measurements failed" in log


def timing_core(fire_after):
    start = rise(SINGLE_FIRST)
    outa = f"pwl(0 0 {(start + 30e-9) * 1e9:.3f}n 0.6 {(start + 270e-9) * 1e9:.3f}n 1.08 " \
           f"{(start + 300e-9) * 1e9:.3f}n 1.11)"
    x_a = f"pwl(0 0.7 {(start + 30e-9) * 1e9:.3f}n 0.7 {(start + 270e-9) * 1e9:.3f}n 0.9)"
    fire = pulses([start + fire_after]) if fire_after else None
    return stub_core({"outa": outa, "ramp_a": pulses([start + 25e-9])}, x_a, "0.7", fire=fire)


@needs_ngspice
def test_timing_known_answer(tmp_path):
    figures, log = run(BENCHES / "timing.sp", timing_core(284e-9), tmp_path)
    # the clock pin crosses half supply 0.5 ns into its 1 ns edge
    assert figures["fire_ns"] == pytest.approx(283.5, abs=0.05), log
    assert figures["overshoot_mv"] == pytest.approx(270, abs=0.1)


@needs_ngspice
def test_timing_without_fire_fails(tmp_path):
    figures, log = run(BENCHES / "timing.sp", timing_core(None), tmp_path)
    assert figures["fire_ns"] == pytest.approx(499.5, abs=0.05), log
    assert "did not fire" in log
