import math
from dataclasses import dataclass
from numbers import Real
from statistics import NormalDist

import numpy as np

VCM = 0.8
INPUT_LOW = 0.3
INPUT_HIGH = 1.3
DECISIONS = (-1, 0, 1)


@dataclass(frozen=True)
class StageFit:
    gain: float
    step: float
    offset: float
    residual_rms: float


@dataclass(frozen=True)
class SwappedFit:
    stage: StageFit
    comparator_offset: float
    comparator_spread: float


def _number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing (failed search)")
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    return float(value)


def _triple(point, name):
    if not isinstance(point, (tuple, list)) or len(point) != 3:
        raise ValueError(f"{point!r} is not a (decision, vin, {name}) triple")
    decision = point[0]
    if isinstance(decision, bool) or decision not in DECISIONS:
        raise ValueError(f"decision {decision!r} is not one of {DECISIONS}")
    return point


def fit(points):
    """Fit value = VCM + G (vin - VCM) - d D + O to (d, vin, value) triples.

    The values are the tester's nulls on VTEST, or the residues probed directly on the next stage's input.
    """
    if points is None:
        raise ValueError("no points")
    rows, values, inputs = [], [], {decision: [] for decision in DECISIONS}
    for point in points:
        decision, vin, value = _triple(point, "value")
        vin = _number(vin, "vin")
        if not INPUT_LOW <= vin <= INPUT_HIGH:
            raise ValueError(f"vin {vin} V is outside {INPUT_LOW}..{INPUT_HIGH} V")
        if vin in inputs[decision]:
            raise ValueError(f"vin {vin} V appears twice for d = {decision}")
        value = _number(value, f"value at vin {vin} V, d = {decision}")
        inputs[decision].append(vin)
        rows.append([vin - VCM, -decision, 1.0])
        values.append(value - VCM)

    short = [decision for decision, vins in inputs.items() if len(vins) < 2]
    if short:
        raise ValueError(f"fewer than two inputs for d = {short}")

    matrix, target = np.array(rows), np.array(values)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < 3:
        raise ValueError("the inputs do not separate gain, step and offset")
    residual = target - matrix @ solution
    gain, step, offset = (float(value) for value in solution)
    return StageFit(gain, step, offset, float(np.sqrt(np.mean(residual ** 2))))


def _by_input(points, order):
    if points is None:
        raise ValueError(f"no {order} nulls")
    found = {}
    for point in points:
        decision, vin, null = _triple(point, "null")
        key = (decision, _number(vin, "vin"))
        if key in found:
            raise ValueError(f"{order} nulls hold d = {decision}, vin {vin} V twice")
        found[key] = _number(null, f"{order} null at vin {vin} V, d = {decision}")
    return found


def fit_swapped(direct, swapped):
    """Stage and comparator from nulls taken with the comparator's inputs one way and then the other.

    With the inputs swapped the comparator's offset changes sign, so the mean of the two nulls is the
    residue and half their difference (direct less swapped) is the comparator's offset.
    """
    direct, swapped = _by_input(direct, "direct"), _by_input(swapped, "swapped")
    if direct.keys() != swapped.keys():
        raise ValueError("the direct and swapped nulls were not taken at the same inputs")
    means = [(decision, vin, (direct[decision, vin] + swapped[decision, vin]) / 2) for decision, vin in direct]
    halves = np.array([(direct[key] - swapped[key]) / 2 for key in direct])
    return SwappedFit(fit(means), float(halves.mean()), float(halves.max() - halves.min()))


def direct_offset(residues):
    return fit(residues).offset


def comparator_offset(vtest_null, vknown):
    return _number(vtest_null, "vtest null") - _number(vknown, "known input")


def gain_error_pct(procedure, direct):
    procedure = _number(getattr(procedure, "gain", procedure), "procedure gain")
    direct = _number(getattr(direct, "gain", direct), "direct gain")
    if direct == 0:
        raise ValueError("direct gain is zero")
    return abs(procedure / direct - 1) * 100


def offset_error_mv(procedure, direct, comparator):
    procedure = _number(getattr(procedure, "offset", procedure), "procedure offset")
    direct = _number(getattr(direct, "offset", direct), "direct offset")
    return abs(procedure - (direct + _number(comparator, "comparator offset"))) * 1000


def bisect_steps(center, half_width, steps):
    """Bracket (low, high) of a bisection search and the width of its last interval."""
    center = _number(center, "center")
    half_width = _number(half_width, "half width")
    if half_width <= 0:
        raise ValueError(f"half width {half_width} is not positive")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps {steps!r} is not a positive integer")
    return (center - half_width, center + half_width), 2 * half_width / 2 ** steps


def steps_for(half_width, width):
    """Fewest bisection steps after which a bracket of +-half_width is no wider than width."""
    half_width = _number(half_width, "half width")
    width = _number(width, "width")
    if half_width <= 0 or width <= 0:
        raise ValueError(f"half width {half_width} and width {width} must both be positive")
    steps = max(1, math.ceil(math.log2(2 * half_width / width)))

    # the logarithm can land a hair above an exact power of two
    while steps > 1 and 2 * half_width / 2 ** (steps - 1) <= width:
        steps -= 1
    return steps


def search_null(above, center, half_width, steps):
    """Bisect for the null, where above(v) tells whether the null lies above v.

    A search that never moves one of its ends has not seen the flip inside the bracket and returns None.
    """
    (low, high), _ = bisect_steps(center, half_width, steps)
    moved_low = moved_high = False
    for _ in range(steps):
        middle = (low + high) / 2
        if above(middle):
            low, moved_low = middle, True
        else:
            high, moved_high = middle, True
    return (low + high) / 2 if moved_low and moved_high else None


def null_from_decisions(levels, decisions):
    """50% point of a noisy comparator from repeated decisions at fixed levels, by a probit fit.

    decisions[i] holds the 0/1 results taken at levels[i]. Returns None when the 50% point is not inside the levels.
    """
    if levels is None or decisions is None:
        raise ValueError("levels or decisions are missing")
    levels, decisions = list(levels), list(decisions)
    if len(levels) < 2 or len(levels) != len(decisions):
        raise ValueError("need at least two levels, each with its decisions")
    levels = [_number(level, "level") for level in levels]
    if len(set(levels)) != len(levels):
        raise ValueError("a level appears twice")
    ones, counts = [], []
    for level, taken in zip(levels, decisions):
        taken = list(taken) if taken is not None else []
        if not taken:
            raise ValueError(f"no decisions at {level}")
        if any(isinstance(value, str) or value not in (0, 1) for value in taken):
            raise ValueError(f"decisions at {level} are not all 0 or 1")
        ones.append(sum(int(value) for value in taken))
        counts.append(len(taken))

    level, ones, counts = np.array(levels), np.array(ones, float), np.array(counts, float)
    fraction = ones / counts
    if fraction.max() <= 0.5 or fraction.min() >= 0.5:
        return None

    # centre and scale the levels so that the fit is well conditioned at microvolt spacing
    middle, scale = level.mean(), level.std()
    x = (level - middle) / scale
    normal = NormalDist()

    # start from a straight line through the probits, with the fractions pulled off 0 and 1
    start = np.array([normal.inv_cdf(value) for value in (ones + 0.5) / (counts + 1)])
    slope, intercept = np.polyfit(x, start, 1)

    # probit by iteratively reweighted least squares
    converged = False
    for _ in range(50):
        eta = intercept + slope * x
        mean = np.clip([normal.cdf(value) for value in eta], 1e-12, 1 - 1e-12)
        density = np.maximum([normal.pdf(value) for value in eta], 1e-300)
        weight = counts * density ** 2 / (mean * (1 - mean))
        working = eta + (fraction - mean) / density
        design = np.column_stack([np.ones_like(x), x])
        normal_matrix = design.T @ (weight[:, None] * design)
        try:
            new_intercept, new_slope = np.linalg.solve(normal_matrix, design.T @ (weight * working))
        except np.linalg.LinAlgError:
            converged = False
            break
        converged = abs(new_intercept - intercept) < 1e-10 and abs(new_slope - slope) < 1e-10
        intercept, slope = new_intercept, new_slope
        if converged:
            break

    # a clean step between two levels has no finite probit slope, so interpolate the fractions there
    if converged and slope != 0:
        null = middle - intercept / slope * scale
    else:
        order = np.argsort(level)
        null = _crossing(level[order], fraction[order])
    if null is None or not level.min() <= null <= level.max():
        return None
    return float(null)


def _crossing(levels, fractions):
    for index in range(len(levels) - 1):
        first, second = fractions[index] - 0.5, fractions[index + 1] - 0.5
        if first == 0:
            return float(levels[index])
        if first * second < 0:
            return float(levels[index] + first / (first - second) * (levels[index + 1] - levels[index]))
    return float(levels[-1]) if fractions[-1] == 0.5 else None
