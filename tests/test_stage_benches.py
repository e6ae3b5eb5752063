import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8

spec = importlib.util.spec_from_file_location("stage_benches", ROOT / "benches" / "stage_benches.py")
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

CORE_PORTS = ("VIN VREFP VCM VREFN IBIAS CLK VTEST BIAS_EN RUNA RUNB TRACK FRC FHI FLO TEST SWAP "
              "HIA LOA HIB LOB VDD VSS")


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


def stub_core(nodes, x_a, x_b, fire=None):
    """Stand-in for the core that plays known waveforms on the nodes that the decks measure."""
    lines = [".subckt stub_x_a vss", f"vx x vss {x_a}"]
    lines.append(f"vfire fire vss {fire}" if fire else "rfire fire vss 1k")
    lines += [".ends", ".subckt stub_x_b vss", f"vx x vss {x_b}", ".ends"]
    lines.append(f".subckt unazca_core {CORE_PORTS}")
    for port in CORE_PORTS.split()[:-1]:
        lines.append(f"rport_{port} {port} VSS 1e9")
    for node, wave in nodes.items():
        lines.append(f"v{node} {node} VSS {wave}")
    lines += ["xa VSS stub_x_a", "xb VSS stub_x_b", ".ends unazca_core"]
    return "\n".join(lines) + "\n"


def run(deck_text, core, tmp_path):
    deck_text = deck_text.replace(".include ../spice/unazca_core.spice", f".param vdd={VDD}\n" + core)
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def stage_core(gain_a, gain_b, decisions_b=None, vx=None, drop_ramp_b=None, plan=None, first=None):
    plan = plan or benches.stage_plan()
    first = first or benches.FIRST
    cycles = [first + 2 * k for k in range(len(plan))]
    rise, fall = benches.rise, benches.fall
    ina, outa, outb, hib, lob, ramp_a, ramp_b, x_a, x_b = ([] for _ in range(9))
    for k, (cycle, (decision_a, vin, decision_b)) in enumerate(zip(cycles, plan)):
        residue = 0.8 + gain_a[decision_a] * (vin - 0.8) - 0.5 * decision_a + 0.03
        second = 0.8 + gain_b[decision_b] * (residue - 0.8) - 0.5 * decision_b + 0.03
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
        x_a.append((rise(cycle) + 25e-9, 0.8 - start))
        x_b.append((fall(cycle) + 25e-9, 0.8 - 0.15))
    nodes = {"ina": held(ina), "outa": held(outa), "inb": held(outa),
             "outb": held(outb), "HIB": held(hib), "LOB": held(lob),
             "ramp_a": pulses(ramp_a), "ramp_b": pulses(ramp_b)}
    return stub_core(nodes, held(x_a), held(x_b))


def ideal(value=2.0):
    return {-1: value, 0: value, 1: value}


def test_stage_plan_inputs():
    plan = benches.stage_plan()
    for column in (0, 2):
        for decision in (-1, 0, 1):
            assert [p[column] for p in plan].count(decision) == 2
    for decision in (-1, 0, 1):
        first, second = [p[1] for p in plan if p[0] == decision]
        assert abs(first - second) >= 0.1
    assert all(0.4 <= p[1] <= 1.2 for p in plan)

    # stage b's inputs lie well inside the bands that its comparators decide
    for decision_a, vin, decision_b in plan:
        residue = 2 * vin - benches.VCM - decision_a * (benches.VREFP - benches.VCM) + benches.OVERSHOOT
        if decision_b < 0:
            assert residue <= benches.TLO - 0.07
        elif decision_b > 0:
            assert residue >= benches.THI + 0.15
        else:
            assert benches.TLO + 0.049 <= residue <= benches.THI - 0.07


def test_model_plan_inputs():
    plan = benches.model_plan()
    for column in (0, 2):
        for decision in (-1, 0, 1):
            assert [p[column] for p in plan].count(decision) == 2
    assert all(0.3 <= p[1] <= 1.3 for p in plan)
    for decision_a, vin, decision_b in plan:
        residue = 2 * vin - benches.VCM - decision_a * (benches.VREFP - benches.VCM) + benches.OVERSHOOT
        if decision_b < 0:
            assert residue <= benches.TLO - 0.12
        elif decision_b > 0:
            assert residue >= benches.THI + 0.15
        else:
            assert benches.TLO + 0.049 <= residue <= benches.THI - 0.13


def model_points(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            found[words[1], int(words[2])] = (float(words[3]), float(words[4]), float(words[5]))
    return found


@needs_ngspice
def test_model_deck_prints_each_stage_point(tmp_path):
    plan = benches.model_plan()
    gain_a, gain_b = {-1: 2.0, 0: 2.01, 1: 2.0}, {-1: 1.99, 0: 2.0, 1: 2.0}
    core = stage_core(gain_a, gain_b, plan=plan, first=3)
    deck = benches.model_stage_deck().replace("../../spice", "../spice")
    _, log = run(deck, core, tmp_path)
    found = model_points(log)
    assert len(found) == 12, log
    for k, (decision_a, vin, decision_b) in enumerate(plan):
        residue = 0.8 + gain_a[decision_a] * (vin - 0.8) - 0.5 * decision_a + 0.03
        second = 0.8 + gain_b[decision_b] * (residue - 0.8) - 0.5 * decision_b + 0.03
        assert found["a", k] == pytest.approx((decision_a, vin, residue), abs=1e-6)
        assert found["b", k] == pytest.approx((decision_b, residue, second), abs=1e-6)


@needs_ngspice
def test_model_deck_takes_stage_b_decisions_as_found(tmp_path):
    plan = benches.model_plan()
    decisions = [p[2] for p in plan]
    decisions[5] = 1
    core = stage_core(ideal(), ideal(), decisions_b=decisions, plan=plan, first=3)
    _, log = run(benches.model_stage_deck().replace("../../spice", "../spice"), core, tmp_path)
    found = model_points(log)
    assert [found["b", k][0] for k in range(len(plan))] == decisions, log
    assert "measurements failed" not in log


@needs_ngspice
def test_model_deck_missing_ramp_fails(tmp_path):
    core = stage_core(ideal(), ideal(), drop_ramp_b=2, plan=benches.model_plan(), first=3)
    _, log = run(benches.model_stage_deck().replace("../../spice", "../spice"), core, tmp_path)
    assert not model_points(log)
    assert "measurements failed" in log


def test_committed_decks_are_the_generated_ones():
    for path, deck in (("stage.sp", benches.stage_deck), ("model/stage.sp", benches.model_stage_deck),
                       ("residue.sp", benches.residue_deck), ("timing.sp", benches.timing_deck)):
        assert (ROOT / "benches" / path).read_text() == deck(), path


def test_mode_inputs_change_at_their_clock_edges():
    controller = benches.Controller(benches.FIRST + 4)
    controller.amplify_a(benches.FIRST, 1)
    controller.amplify_b(benches.FIRST, loaded_by_a=True)
    waves = controller.waves()
    half = benches.HALF
    for name, edge in (("runa", half), ("track", half), ("fhi", half), ("flo", half),
                       ("runb", 0), ("bias_en", 0)):
        for t, _ in waves[name].steps[1:]:
            halves = (t - benches.FIRST_RISE - benches.MODE_DELAY) / half
            assert halves == pytest.approx(round(halves), abs=1e-6), name
            assert round(halves) % 2 == (1 if edge else 0), name

    # the idle cycles hold the bias off and neither stage amplifies
    bias = [level for t, level in waves["bias_en"].steps if t < benches.rise(benches.WAKE)]
    assert bias[-1] == 0
    idle = [(t, level) for t, level in waves["runa"].steps
            if benches.rise(1) < t < benches.fall(benches.WAKE)]
    assert all(level == 0 for _, level in idle)
    assert benches.WAKE - 1 == benches.IDLE_CYCLES == 14


@needs_ngspice
@pytest.mark.parametrize("stage", ["a", "b"])
def test_stage_gain_known_answer_in_both_orders(stage, tmp_path):
    bad = {-1: 2.0, 0: 2.004, 1: 2.0}
    good = {-1: 1.999, 0: 2.0, 1: 2.001}
    core = stage_core(bad, good) if stage == "a" else stage_core(good, bad)
    figures, log = run(benches.stage_deck(), core, tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(0.2, abs=1e-4), log
    assert figures["vx_start_mv"] == pytest.approx(150, abs=0.01)


@needs_ngspice
def test_stage_gain_low_counts_as_error(tmp_path):
    figures, log = run(benches.stage_deck(), stage_core(ideal(), {-1: 2.0, 0: 2.0, 1: 1.997}), tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-4), log


@needs_ngspice
def test_top_plate_start_is_the_lowest(tmp_path):
    vx = [0.2, 0.18, 0.07, 0.3, 0.2, 0.25]
    figures, log = run(benches.stage_deck(), stage_core(ideal(), ideal(), vx=vx), tmp_path)
    assert figures["vx_start_mv"] == pytest.approx(70, abs=0.01), log
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-4)


@needs_ngspice
def test_stage_b_wrong_decision_fails(tmp_path):
    decisions = [p[2] for p in benches.stage_plan()]
    decisions[3] = 0
    figures, log = run(benches.stage_deck(), stage_core(ideal(), ideal(), decisions_b=decisions), tmp_path)
    assert "gain_error_pct" not in figures
    assert "measurements failed" in log


@needs_ngspice
def test_stage_missing_ramp_fails(tmp_path):
    figures, log = run(benches.stage_deck(), stage_core(ideal(), ideal(), drop_ramp_b=4), tmp_path)
    assert "gain_error_pct" not in figures
    assert "measurements failed" in log


def residue_core(bump_at=None, bump=0.0):
    inputs = [0.6 + 0.025 * k for k in range(17)]
    cycles = [benches.FIRST + k for k in range(len(inputs))]
    ina, outa = [], []
    for k, (cycle, vin) in enumerate(zip(cycles, inputs)):
        ina.append((benches.rise(cycle) - 1e-9, vin))
        outa.append((benches.fall(cycle) - 1e-9, 2 * vin - 0.77 + (bump if k == bump_at else 0)))
    return stub_core({"ina": held(ina), "outa": held(outa)}, "0.7", "0.7"), inputs, [v for _, v in outa]


def fitted_inl(inputs, outputs):
    n = len(inputs)
    mx, my = sum(inputs) / n, sum(outputs) / n
    slope = sum((x - mx) * (y - my) for x, y in zip(inputs, outputs)) / sum((x - mx) ** 2 for x in inputs)
    return max(abs(y - my - slope * (x - mx)) for x, y in zip(inputs, outputs)) * 1000


@needs_ngspice
@pytest.mark.parametrize("at", [2, 14])
def test_residue_inl_known_answer(at, tmp_path):
    core, inputs, outputs = residue_core(bump_at=at, bump=0.5e-3)
    figures, log = run(benches.residue_deck(), core, tmp_path)
    assert figures["inl_mv"] == pytest.approx(fitted_inl(inputs, outputs), abs=1e-4), log
    assert 0.4 < figures["inl_mv"] < 0.5
    assert figures["residue_gain"] == pytest.approx(2.0, abs=1e-3)


@needs_ngspice
def test_residue_straight_line_has_no_inl(tmp_path):
    core, _, _ = residue_core()
    figures, log = run(benches.residue_deck(), core, tmp_path)
    assert figures["inl_mv"] == pytest.approx(0, abs=1e-4), log


def timing_core(fire_after):
    start = benches.rise(benches.FIRST)
    outa = f"pwl(0 0 {(start + 30e-9) * 1e9:.3f}n 0.6 {(start + 270e-9) * 1e9:.3f}n 1.08 " \
           f"{(start + 300e-9) * 1e9:.3f}n 1.11)"
    x_a = f"pwl(0 0.7 {(start + 30e-9) * 1e9:.3f}n 0.7 {(start + 270e-9) * 1e9:.3f}n 0.9)"
    fire = pulses([start + fire_after]) if fire_after else None
    return stub_core({"outa": outa, "ramp_a": pulses([start + 25e-9])}, x_a, "0.7", fire=fire)


@needs_ngspice
def test_timing_known_answer(tmp_path):
    figures, log = run(benches.timing_deck(), timing_core(284e-9), tmp_path)
    # the clock pin crosses half supply 0.5 ns into its 1 ns edge
    assert figures["fire_ns"] == pytest.approx(283.5, abs=0.05), log
    assert figures["overshoot_mv"] == pytest.approx(270, abs=0.1)


@needs_ngspice
def test_timing_without_fire_fails(tmp_path):
    figures, log = run(benches.timing_deck(), timing_core(None), tmp_path)
    assert figures["fire_ns"] == pytest.approx(499.5, abs=0.05), log
    assert "did not fire" in log
