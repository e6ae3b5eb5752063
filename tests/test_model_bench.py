import math

import pytest

from unazca import model_bench

GAIN_A, STEP_A, OFFSET_A = 1.997, 0.499, 0.031
GAIN_B, STEP_B, OFFSET_B = 2.003, 0.501, 0.027
INPUTS = [(0, 0.735), (1, 1.165), (-1, 0.425), (0, 0.965), (1, 0.875), (-1, 0.545)]


def point_lines(stage, gain, step, offset):
    lines = []
    for index, (decision, vin) in enumerate(INPUTS):
        out = 0.8 + gain * (vin - 0.8) - decision * step + offset
        lines.append(f"point {stage} {index} {decision} {vin:.6f} {out:.9f}")
    return lines


def log(drop=None, noise="0.0031", extra=(), feedback="2.1254"):
    lines = point_lines("a", GAIN_A, STEP_A, OFFSET_A) + point_lines("b", GAIN_B, STEP_B, OFFSET_B)
    lines += ["threshold thi_a = 0.8999", "threshold tlo_a = 0.6497", "threshold thi_b = 0.8955",
              "threshold tlo_b = 0.6497", "threshold tap_hi = 0.9026", "threshold tap_lo = 0.6519"]
    lines += [f"noise output_rms = {noise}", "noise gain = 12.87", f"feedback factor = {feedback}"]
    codes = [0, 245, 265, 654, 1064, 1474, 1863]
    inputs = [0.4, 0.4, 0.41, 0.60, 0.80, 1.00, 1.19]
    lines += [f"frame {index} code {code} vin {vin}" for index, (code, vin) in enumerate(zip(codes, inputs))]
    lines += list(extra)
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n"


def test_stage_fit_gives_each_stage_its_own_values():
    values = model_bench.parameters(model_bench.parse(log()), 27)
    assert values["gain_a"] == pytest.approx(GAIN_A, abs=1e-6)
    assert values["step_a"] == pytest.approx(STEP_A, abs=1e-6)
    assert values["offset_a"] == pytest.approx(OFFSET_A, abs=1e-6)
    assert values["gain_b"] == pytest.approx(GAIN_B, abs=1e-6)
    assert values["offset_b"] == pytest.approx(OFFSET_B, abs=1e-6)
    assert values["thi_b"] == pytest.approx(0.8955)
    assert values["noise_detector_a"] == pytest.approx(0.0031 / 12.87)
    assert values["feedback_a"] == values["feedback_b"] == pytest.approx(2.1254)


def test_sampling_noise_is_kt_over_one_picofarad():
    values = model_bench.parameters(model_bench.parse(log()), 27)
    assert values["noise_sample"] == pytest.approx(64.3e-6, rel=0.01)
    cold = model_bench.parameters(model_bench.parse(log()), -40)
    assert cold["noise_sample"] == pytest.approx(values["noise_sample"] * math.sqrt(233.15 / 300.15), rel=1e-6)


@pytest.mark.parametrize("drop", ["point a 3", "point b 0", "threshold tlo_b", "noise gain", "noise output", "frame 4",
                                  "feedback factor"])
def test_missing_line_fails(drop):
    with pytest.raises(ValueError):
        model_bench.parse(log(drop=drop))


def test_garbled_and_repeated_lines_fail():
    with pytest.raises(ValueError):
        model_bench.parse(log(noise="nan"))
    with pytest.raises(ValueError):
        model_bench.parse(log(feedback="0.47"))
    with pytest.raises(ValueError):
        model_bench.parse(log(feedback="two"))
    with pytest.raises(ValueError):
        model_bench.parse(log(extra=["feedback factor = 2.2"]))
    with pytest.raises(ValueError):
        model_bench.parse(log(extra=["point a 2 0 0.965 0.9"]))
    with pytest.raises(ValueError):
        model_bench.parse(log(extra=["threshold thi_a = 0.9"]))
    with pytest.raises(ValueError):
        model_bench.parse(log(extra=["noise gain = 12"]))
    with pytest.raises(ValueError):
        model_bench.parse(log(noise="-0.003"))
    with pytest.raises(ValueError):
        model_bench.parse(log(extra=["point b 7 2 0.965 0.9"]))


def test_mismatch_takes_the_worst_input_in_lsb():
    assert model_bench.code_mismatch_lsb([300, 500], [300, 502]) == pytest.approx(1.25)
    assert model_bench.code_mismatch_lsb([302, 500], [300, 500]) == pytest.approx(1.25)
    assert model_bench.code_mismatch_lsb([300, 503], [300, 502]) == pytest.approx(0.625)
    with pytest.raises(ValueError):
        model_bench.code_mismatch_lsb([300], [300, 500])
    with pytest.raises(ValueError):
        model_bench.code_mismatch_lsb([], [])


def test_codes_file_must_be_whole():
    assert model_bench.read_codes("12\n2047\n", 2) == [12, 2047]
    for text in ("12\n", "12\nx\n", "12\n2048\n", "12\n-1\n", "12\n3.5\n"):
        with pytest.raises(ValueError):
            model_bench.read_codes(text, 2)


def test_master_deck_runs_each_part_and_frees_it():
    text = model_bench.master_deck(["convert.cir", "stage.cir"])
    assert text.index("source convert.cir") < text.index("source stage.cir")
    assert text.count("remcirc") == 2


def test_part_deck_scales_its_step_limit(tmp_path):
    deck = tmp_path / "part.sp"
    deck.write_text("* a part\n.param step_max = 2.5n\n.csparam step_limit = {step_max}\nr1 a 0 1\n.end\n")
    name = model_bench.part_deck(deck, "h.spice", "n.spice", tmp_path, 0.5)
    text = (tmp_path / name).read_text()
    assert text.splitlines()[:3] == ["* a part", ".include h.spice", ".include n.spice"]
    assert ".param step_max = 1.25n" in text and "2.5n" not in text


def test_part_deck_without_a_step_limit_fails(tmp_path):
    deck = tmp_path / "part.sp"
    deck.write_text("* a part\nr1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        model_bench.part_deck(deck, "h.spice", "n.spice", tmp_path)


def test_dc_inputs_are_the_converter_decks():
    deck = (model_bench.ROOT / "benches" / "convert.sp").read_text()
    assert model_bench.dc_inputs(deck) == pytest.approx([0.41, 0.60, 0.80, 1.00, 1.19])


@pytest.mark.parametrize("change", [("let vin_frame[4] = 0.80", ""), ("let vin_frame[4] = 0.80", "let vin_frame[4] = x")])
def test_dc_inputs_missing_or_garbled_fail(change):
    deck = (model_bench.ROOT / "benches" / "convert.sp").read_text()
    assert change[0] in deck
    with pytest.raises(ValueError):
        model_bench.dc_inputs(deck.replace(*change))


def test_block_runs_alone_need_no_frames():
    found = model_bench.parse(log(drop="frame"), converter=False)
    assert found["frames"] is None
    assert model_bench.parameters(found, 27)["gain_b"] == pytest.approx(GAIN_B, abs=1e-6)
    with pytest.raises(ValueError):
        model_bench.parse(log(drop="frame"))
