import pytest

from unazca import testmode_bench

GAIN = 2.002
STEP = 0.4995
OVERSHOOT = 0.021
COMPARATOR = -0.007


def residue(vin, decision, gain=GAIN):
    return 0.8 + gain * (vin - 0.8) - decision * STEP + OVERSHOOT


def log(comparator=COMPARATOR, procedure_gain=GAIN, moved=(1, 1)):
    lines = []
    for index, (decision, _, vin) in enumerate(testmode_bench.SEARCHES):
        null = residue(vin, decision, procedure_gain) + comparator
        lines.append(f"search {index} vin {vin} d {decision} lo {null - 6e-6:.9f} hi {null + 6e-6:.9f} "
                     f"moved_lo {moved[0]} moved_hi {moved[1]} residue {residue(vin, decision):.9f}")
    return "\n".join(lines)


def test_matching_procedure_gives_no_error():
    result = testmode_bench.figures(testmode_bench.parse(log()))
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-4)
    assert result["offset_error_mv"] == pytest.approx(0, abs=1e-3)
    assert result["comparator_offset_mv"] == pytest.approx(-7, abs=1e-3)


def test_gain_error_has_its_size():
    result = testmode_bench.figures(testmode_bench.parse(log(procedure_gain=GAIN * 1.002)))
    assert result["gain_error_pct"] == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("comparator", [0.045, -0.045])
def test_comparator_offset_of_either_sign_is_carried(comparator):
    result = testmode_bench.figures(testmode_bench.parse(log(comparator=comparator)))
    assert result["comparator_offset_mv"] == pytest.approx(comparator * 1000, abs=1e-3)
    assert result["offset_error_mv"] == pytest.approx(0, abs=1e-3)


def test_bracket_holds_a_large_overshoot_and_comparator_offset():
    for decision, _, vin in testmode_bench.SEARCHES:
        centre = testmode_bench.design_residue(vin, decision)
        null = 0.8 + 2 * (vin - 0.8) - decision * 0.5 + 0.045 + 0.045
        assert abs(null - centre) < testmode_bench.HALF_WIDTH


def test_search_that_never_moved_fails():
    with pytest.raises(ValueError):
        testmode_bench.figures(testmode_bench.parse(log(moved=(1, 0))))


def test_missing_search_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("search 3 "))
    with pytest.raises(ValueError, match="no result"):
        testmode_bench.parse(text)


def test_garbled_line_fails():
    text = log().replace("residue", "residue nan", 1)
    with pytest.raises(ValueError):
        testmode_bench.figures(testmode_bench.parse(text))


def test_cosim_model_is_copied_under_a_lower_case_name(tmp_path):
    text = testmode_bench.inline(testmode_bench.ROOT / "spice" / "unazca_ctrl_cosim.spice", tmp_path)
    assert "$ROOT" not in text
    assert 'sim_args=["./unazca_ctrl.vvp"]' in text
    assert (tmp_path / "unazca_ctrl.vvp").is_file()


def test_deck_runs_every_search_for_its_steps(tmp_path):
    text = testmode_bench.deck("header.spice", "cells.spice", 1.8, tmp_path)
    assert text.count("alter vvin") == len(testmode_bench.SEARCHES)
    assert text.count("if v(tdec)") == len(testmode_bench.SEARCHES) * testmode_bench.STEPS
    assert "0 2.0n" in text and ".option xtrtol=7" in text


def test_deck_of_some_searches_is_shorter(tmp_path):
    text = testmode_bench.deck("header.spice", "cells.spice", 1.8, tmp_path, 1.0, [2, 3])
    assert text.count("alter vvin") == 2
    assert "alter vvin dc = 0.75" in text and "alter vvin dc = 0.85" in text
    assert "0 1.0n" in text


@pytest.mark.parametrize("searches", ["7", "x", "-1"])
def test_unknown_search_fails(searches):
    with pytest.raises(ValueError):
        testmode_bench.main(["--searches", searches])


def test_step_limit_must_be_positive():
    with pytest.raises(ValueError):
        testmode_bench.main(["--max-step-ns", "0"])


def test_run_without_missed_stops_passes():
    testmode_bench.check_stops(log() + "\nmissed stops 0\n")


@pytest.mark.parametrize("tail", ["\nmissed stops 2\n", "\n", "\nmissed stops x\n",
                                  "\nmissed stops 0\nmissed stops 0\n"])
def test_missed_or_unreported_stops_fail(tail):
    with pytest.raises(ValueError):
        testmode_bench.check_stops(log() + tail)
