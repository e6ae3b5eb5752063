import re

import pytest

from unazca import testmode_bench

GAIN = 2.002
STEP = 0.4995
OVERSHOOT = 0.021
COMPARATOR = -0.007


def residue(vin, decision, gain=GAIN):
    return 0.8 + gain * (vin - 0.8) - decision * STEP + OVERSHOOT


def log(comparator=COMPARATOR, procedure_gain=GAIN, moved=(1, 1), level_slope=0.0):
    lines = []
    for index, (order, decision, _, vin) in enumerate(testmode_bench.SEARCHES):
        value = residue(vin, decision, procedure_gain)
        offset = comparator + level_slope * (value - 0.82)
        null = value + (offset if order == 0 else -offset)
        lines.append(f"search {index} order {testmode_bench.ORDERS[order]} vin {vin} d {decision} "
                     f"lo {null - 6e-6:.9f} hi {null + 6e-6:.9f} "
                     f"moved_lo {moved[0]} moved_hi {moved[1]} residue {residue(vin, decision):.9f}")
    return "\n".join(lines)


def test_matching_procedure_gives_no_error():
    result = testmode_bench.figures(testmode_bench.parse(log()))
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-4)
    assert result["offset_error_mv"] == pytest.approx(0, abs=1e-3)
    assert result["comparator_offset_mv"] == pytest.approx(-7, abs=1e-3)
    assert result["path_offset_mv"] == pytest.approx(0, abs=1e-3)


def test_path_offset_that_the_swap_keeps_is_carried():
    # a kick difference between INB and CMPIN moves both orders' nulls the same way
    text = log(comparator=0.0)
    lines = []
    for line in text.splitlines():
        words = line.split()
        low, high = float(words[9]), float(words[11])
        words[9], words[11] = f"{low + 0.006:.9f}", f"{high + 0.006:.9f}"
        lines.append(" ".join(words))
    result = testmode_bench.figures(testmode_bench.parse("\n".join(lines)))
    assert result["path_offset_mv"] == pytest.approx(6, abs=1e-3)
    assert result["comparator_offset_mv"] == pytest.approx(0, abs=1e-3)
    assert result["offset_error_mv"] == pytest.approx(0, abs=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-4)


def test_gain_error_has_its_size():
    result = testmode_bench.figures(testmode_bench.parse(log(procedure_gain=GAIN * 1.002)))
    assert result["gain_error_pct"] == pytest.approx(0.2, rel=0.02)


def test_swap_cancels_a_level_dependent_comparator():
    result = testmode_bench.figures(testmode_bench.parse(log(level_slope=0.01)))
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-4)
    assert result["one_way_gain_error_pct"] == pytest.approx(1.0, rel=0.02)
    assert result["comparator_spread_mv"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("comparator", [0.045, -0.045])
def test_comparator_offset_of_either_sign_is_carried(comparator):
    result = testmode_bench.figures(testmode_bench.parse(log(comparator=comparator)))
    assert result["comparator_offset_mv"] == pytest.approx(comparator * 1000, abs=1e-3)
    assert result["offset_error_mv"] == pytest.approx(0, abs=1e-3)


def test_orders_read_the_wrong_way_round_flip_the_comparator():
    text = log().replace("order direct", "order other").replace("order swapped", "order direct")
    text = text.replace("order other", "order swapped")
    with pytest.raises(ValueError, match="reports order"):
        testmode_bench.figures(testmode_bench.parse(text))


def test_first_searches_hold_a_large_overshoot_and_comparator_offset():
    comparator = 0.045
    direct = [0.8 + 2 * (vin - 0.8) - decision * 0.5 + 0.045 + comparator for _, decision, _, vin in
              testmode_bench.SEARCHES[:6]]
    half_width, _, centre = testmode_bench.PLAN[0]
    assert centre is None
    _, decision, _, vin = testmode_bench.SEARCHES[0]
    assert abs(direct[0] - testmode_bench.design_residue(vin, decision)) < half_width

    # the first swapped null lies twice the comparator's offset below the first direct one, inside its
    # bracket for 10 mV and inside the full bracket that a miss falls back on for 45 mV
    half_width, _, centre = testmode_bench.PLAN[6]
    assert centre == "null_0" and 2 * 0.01 < half_width
    swapped = direct[0] - 2 * comparator
    assert abs(swapped - testmode_bench.design_residue(vin, decision)) < testmode_bench.HALF_WIDTH


def nulls_of(text):
    return {f"null_{index}": (low + high) / 2 for index, (_, _, _, low, high, *_) in
            testmode_bench.parse(text).items()}


@pytest.mark.parametrize("level_slope", [0.004, -0.004])
def test_predicted_brackets_hold_the_nulls(level_slope):
    nulls = nulls_of(log(comparator=0.003, level_slope=level_slope))
    for index, (half_width, _, centre) in enumerate(testmode_bench.PLAN[1:], 1):
        error = abs(nulls[f"null_{index}"] - eval(centre, {}, nulls))
        assert error < half_width, index

    # a level-dependent offset moves the swap's shift by 1.6 mV between the two levels, so each swapped
    # search after the first two takes its shift from the search at its own level
    for index in range(8, 12):
        half_width, _, centre = testmode_bench.PLAN[index]
        assert abs(nulls[f"null_{index}"] - eval(centre, {}, nulls)) < 0.1 * half_width


def test_every_search_ends_at_the_same_resolution():
    for half_width, steps, _ in testmode_bench.PLAN:
        assert 2 * half_width / 2 ** steps == pytest.approx(testmode_bench.RESOLUTION, rel=1e-9)
    assert testmode_bench.RESOLUTION == pytest.approx(24.41e-6, rel=1e-3)
    assert testmode_bench.STEPS == 14


def test_search_that_never_moved_fails():
    with pytest.raises(ValueError):
        testmode_bench.figures(testmode_bench.parse(log(moved=(1, 0))))


def test_missing_search_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("search 9 "))
    with pytest.raises(ValueError, match="no result"):
        testmode_bench.parse(text)


def test_search_reported_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        testmode_bench.parse(log() + "\n" + log().splitlines()[3])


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
    assert len(re.findall(r"(?m)^alter vvin", text)) == len(testmode_bench.SEARCHES)
    steps = sum(steps for _, steps, _ in testmode_bench.PLAN)
    fallbacks = sum(1 for _, _, centre in testmode_bench.PLAN if centre is not None)
    assert text.count("if v(tdec)") == steps + fallbacks * testmode_bench.STEPS
    assert re.search(r"(?m)^tran 0.5n \S+u$", text) and ".options xtrtol=7" in text
    assert text.count("let null_") == 2 * len(testmode_bench.SEARCHES)

    # one change of order, with HALT low for one cycle and FORCE at 11 as it rises
    assert text.count("alter vhalt dc = 0") == 1
    assert re.search(r"alter vhalt dc = 0\nalter vforce1 dc = 1.8\nalter vforce0 dc = 1.8\n", text)


def test_step_limit_holds_on_the_ramp_and_the_strobe():
    # the ramp's bound and the strobe's window lie inside the high phase and across the falling edge,
    # and the next window opens before the rising edge, each off the 1 ns corners
    strobe_from, strobe_until = testmode_bench.STROBE_US
    assert testmode_bench.FIRE_BOUND_US < strobe_from < 0.45 < strobe_until < testmode_bench.NEXT_EDGE_US < 0.95
    for edge in (testmode_bench.FIRE_BOUND_US, strobe_from, strobe_until, testmode_bench.NEXT_EDGE_US):
        assert 0.3 < (edge * 1e3) % 1 < 0.7
    lines = testmode_bench.advance("wait")
    fire = lines.index("  stop when v(xdut.xcore.xa.fire) > $&fire_level")
    frees = [index for index, line in enumerate(lines) if line == "    set nostepsizelimit"]
    holds = [index for index, line in enumerate(lines) if line == "  unset nostepsizelimit"]
    assert len(frees) == len(holds) == 2
    assert fire < frees[0] < holds[0] < frees[1] < holds[1] < lines.index("  stop when time = $&tnext")


def test_deck_takes_its_step_limit(tmp_path):
    assert "tran 1.0n " in testmode_bench.deck("header.spice", "cells.spice", 1.8, tmp_path, 1.0)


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


def test_time_points_are_read_once():
    assert testmode_bench.time_points("missed stops 0\ntime points 67593\n") == 67593
    for text in ["missed stops 0\n", "time points 12\ntime points 12\n", "time points x\n"]:
        with pytest.raises(ValueError):
            testmode_bench.time_points(text)
