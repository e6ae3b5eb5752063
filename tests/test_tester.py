import math

import numpy as np
import pytest

from unazca import tester

VCM = 0.8
GAIN = 2.002
STEP = 0.5
OFFSET = 0.021
COMPARATOR = -0.007
INPUTS = [(-1, 0.50), (-1, 0.60), (0, 0.75), (0, 0.85), (1, 1.00), (1, 1.10)]


def residue(decision, vin):
    return VCM + GAIN * (vin - VCM) - decision * STEP + OFFSET


def residues():
    return [(decision, vin, residue(decision, vin)) for decision, vin in INPUTS]


def nulls():
    return [(decision, vin, residue(decision, vin) + COMPARATOR) for decision, vin in INPUTS]


def test_fit_recovers_the_stage():
    found = tester.fit(nulls())
    assert found.gain == pytest.approx(GAIN, abs=1e-6)
    assert found.step == pytest.approx(STEP, abs=1e-6)
    assert found.offset == pytest.approx(OFFSET + COMPARATOR, abs=1e-6)
    assert found.residual_rms < 1e-9


def test_direct_offset():
    assert tester.direct_offset(residues()) == pytest.approx(OFFSET, abs=1e-6)


def test_fit_ignores_order():
    assert tester.fit(nulls()[::-1]).gain == pytest.approx(GAIN, abs=1e-9)


def test_comparator_offset_sign():
    assert tester.comparator_offset(0.9 + COMPARATOR, 0.9) == pytest.approx(COMPARATOR)


def test_figures_known_answer():
    procedure, direct = tester.fit(nulls()), tester.fit(residues())
    offset = tester.comparator_offset(0.9 + COMPARATOR, 0.9)
    assert tester.gain_error_pct(procedure, direct) == pytest.approx(0, abs=1e-6)
    assert tester.offset_error_mv(procedure, direct, offset) == pytest.approx(0, abs=1e-6)

    # a comparator offset taken with the wrong sign shows as twice its size
    assert tester.offset_error_mv(procedure, direct, -offset) == pytest.approx(14, abs=1e-6)
    assert tester.offset_error_mv(0.016, 0.021, COMPARATOR) == pytest.approx(2)


def test_gain_error_in_both_orders():
    assert tester.gain_error_pct(2.002, 2.0) == pytest.approx(0.1)
    assert tester.gain_error_pct(2.0, 2.002) == pytest.approx(0.002 / 2.002 * 100)


def drop(points, index):
    return points[:index] + points[index + 1:]


def replace(points, index, point):
    return points[:index] + [point] + points[index + 1:]


@pytest.mark.parametrize("points", [
    drop(nulls(), 5),
    [point for point in nulls() if point[0] != 0],
    replace(nulls(), 1, (-1, 0.50, 0.4)),
    replace(nulls(), 2, (0, 0.75, None)),
    replace(nulls(), 2, (0, 0.75, math.nan)),
    replace(nulls(), 2, (0, 0.75, "0.7")),
    replace(nulls(), 0, (-1, 0.25, 0.3)),
    replace(nulls(), 5, (1, 1.35, 1.0)),
    replace(nulls(), 5, (2, 1.10, 1.0)),
    replace(nulls(), 5, (1, 1.10)),
    [],
    None,
])
def test_bad_points_fail(points):
    with pytest.raises(ValueError):
        tester.fit(points)


@pytest.mark.parametrize("args", [(None, 0.9), (math.nan, 0.9), (0.9, None)])
def test_bad_comparator_search_fails(args):
    with pytest.raises(ValueError):
        tester.comparator_offset(*args)


def test_bisect_steps():
    (low, high), resolution = tester.bisect_steps(0.9, 0.05, 13)
    assert (low, high) == (pytest.approx(0.85), pytest.approx(0.95))
    assert resolution == pytest.approx(12.207e-6, rel=1e-4)


@pytest.mark.parametrize("args", [(0.9, 0.05, 0), (0.9, -0.05, 13), (math.nan, 0.05, 13), (0.9, 0.05, 2.5)])
def test_bad_bisection_fails(args):
    with pytest.raises(ValueError):
        tester.bisect_steps(*args)


def test_steps_for_reaches_the_width():
    assert tester.steps_for(0.2, 25e-6) == 14
    assert tester.steps_for(6.25e-3, 25e-6) == 9
    assert tester.steps_for(0.2, 195.3125e-6) == 11
    assert tester.steps_for(0.2, 195.3e-6) == 12
    assert tester.steps_for(0.01, 0.5) == 1


@pytest.mark.parametrize("args", [(0, 25e-6), (0.2, 0), (-0.2, 25e-6), (math.nan, 25e-6), (0.2, None)])
def test_bad_steps_for_fails(args):
    with pytest.raises(ValueError):
        tester.steps_for(*args)


def test_search_null():
    null = 0.91234
    found = tester.search_null(lambda level: null > level, 0.9, 0.05, 13)
    assert found == pytest.approx(null, abs=12.3e-6)


def test_search_outside_bracket_fails():
    assert tester.search_null(lambda level: True, 0.9, 0.05, 13) is None
    assert tester.search_null(lambda level: False, 0.9, 0.05, 13) is None


def test_null_from_clean_decisions():
    assert tester.null_from_decisions([0.900, 0.901], [[1] * 5, [0] * 5]) == pytest.approx(0.9005)


def test_null_from_noisy_decisions():
    # over 300 seeds the estimate scatters by 12.5 uV rms, so 50 uV is four standard errors;
    # the levels sit 130 uV off the null, so a slip in the sign or scale of the fit lands far outside
    null, noise, repeats = 0.81234, 240e-6, 100
    rng = np.random.default_rng(20240601)
    levels = null - 130e-6 + np.arange(-3, 4) * 100e-6
    decisions = [list((null + rng.normal(0, noise, repeats) > level).astype(int)) for level in levels]
    assert tester.null_from_decisions(levels, decisions) == pytest.approx(null, abs=50e-6)


def test_null_outside_levels_is_a_failed_search():
    assert tester.null_from_decisions([0.900, 0.901], [[1] * 5, [1] * 5]) is None


@pytest.mark.parametrize("levels, decisions", [
    ([0.900, 0.901], [[1, 2], [0, 0]]),
    ([0.900, 0.901], [[1, None], [0, 0]]),
    ([0.900, 0.901], [[1, 1], []]),
    ([0.900, 0.901], [[1, 1]]),
    ([0.900, 0.900], [[1, 1], [0, 0]]),
    ([0.900, math.nan], [[1, 1], [0, 0]]),
    ([0.900, 0.901], [[1, "1"], [0, 0]]),
    (None, [[1], [0]]),
])
def test_bad_decisions_fail(levels, decisions):
    with pytest.raises(ValueError):
        tester.null_from_decisions(levels, decisions)


def comparator(value):
    # offset that moves by 1.5 mV between residues of 0.72 and 0.92 V
    return COMPARATOR + 0.0075 * (value - 0.82)


def swapped_nulls():
    direct = [(decision, vin, residue(decision, vin) + comparator(residue(decision, vin))) for decision, vin in INPUTS]
    swapped = [(decision, vin, residue(decision, vin) - comparator(residue(decision, vin))) for decision, vin in INPUTS]
    return direct, swapped


def test_swapped_fit_recovers_stage_and_comparator():
    found = tester.fit_swapped(*swapped_nulls())
    assert found.stage.gain == pytest.approx(GAIN, abs=1e-9)
    assert found.stage.step == pytest.approx(STEP, abs=1e-9)
    assert found.stage.offset == pytest.approx(OFFSET, abs=1e-9)
    assert found.comparator_offset == pytest.approx(COMPARATOR, abs=0.2e-3)
    assert found.comparator_spread == pytest.approx(0.0075 * 0.2, rel=0.05)
    assert tester.gain_error_pct(found.stage, tester.fit(residues())) == pytest.approx(0, abs=1e-6)

    # the comparator's level dependence alone puts the one-way fit 0.75% off
    assert tester.gain_error_pct(tester.fit(swapped_nulls()[0]), GAIN) == pytest.approx(0.75, rel=0.01)


def test_swapped_fit_with_the_orders_exchanged_flips_the_comparator():
    direct, swapped = swapped_nulls()
    found = tester.fit_swapped(swapped, direct)
    assert found.comparator_offset == pytest.approx(-COMPARATOR, abs=0.2e-3)
    assert found.stage.gain == pytest.approx(GAIN, abs=1e-9)


def test_swapped_fit_ignores_order_of_points():
    direct, swapped = swapped_nulls()
    assert tester.fit_swapped(direct[::-1], swapped).stage.gain == pytest.approx(GAIN, abs=1e-9)


@pytest.mark.parametrize("change", [
    lambda direct, swapped: (direct, drop(swapped, 3)),
    lambda direct, swapped: (direct, replace(swapped, 3, (0, 0.86, swapped[3][2]))),
    lambda direct, swapped: (replace(direct, 2, (0, 0.75, None)), swapped),
    lambda direct, swapped: (direct, replace(swapped, 2, (0, 0.75, math.inf))),
    lambda direct, swapped: (direct, replace(swapped, 2, (0, 0.75))),
    lambda direct, swapped: (direct + [direct[0]], swapped + [swapped[0]]),
    lambda direct, swapped: (direct, None),
    lambda direct, swapped: (direct, swapped[:1]),
])
def test_bad_swapped_nulls_fail(change):
    with pytest.raises(ValueError):
        tester.fit_swapped(*change(*swapped_nulls()))
