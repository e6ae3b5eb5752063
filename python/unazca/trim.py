import math
from numbers import Integral, Real

VCM = 0.8
REFERENCE_SPAN = 1.0
DOUT_STEP = REFERENCE_SPAN / 2048
DOUT_MAX = 2047
LSB = 0.8 / 1024
TRIM_INPUT = 0.4
INPUT_LOW = 0.3
INPUT_HIGH = 1.3

# one dout step is 5/8 of an lsb, since the references span 1.0 V against 0.8 V of input
CODE_SCALE = DOUT_STEP / LSB


def _dout(value, name="dout"):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} {value!r} is not an integer code")
    if not 0 <= value <= DOUT_MAX:
        raise ValueError(f"{name} {value!r} is outside 0..{DOUT_MAX}")
    return int(value)


def _volts(value, name="vin"):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a voltage")
    if not INPUT_LOW <= value <= INPUT_HIGH:
        raise ValueError(f"{name} {value!r} V is outside {INPUT_LOW}..{INPUT_HIGH} V")
    return float(value)


def ideal_dout(vin):
    return 1024 + (_volts(vin) - VCM) / DOUT_STEP


def trimmed_code(dout, trim):
    return (_dout(dout) - _dout(trim, "trim")) * CODE_SCALE


def code_error_lsb(dout, trim, vin):
    return abs(trimmed_code(dout, trim) - (_volts(vin) - TRIM_INPUT) / LSB)


def offset_mv(trim):
    return (_dout(trim, "trim") - ideal_dout(TRIM_INPUT)) * DOUT_STEP * 1000


def worst_code_error(pairs, trim=None):
    """Largest code error over several inputs.

    With a trim reading, pairs holds (dout, vin) for each input; without one, it holds the errors already taken.
    """
    if pairs is None:
        raise ValueError("no readings")
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no readings")
    if trim is not None:
        errors = []
        for pair in pairs:
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise ValueError(f"{pair!r} is not a (dout, vin) pair")
            errors.append(code_error_lsb(pair[0], trim, pair[1]))
        return max(errors)
    for error in pairs:
        if isinstance(error, bool) or not isinstance(error, Real) or not math.isfinite(error) or error < 0:
            raise ValueError(f"{error!r} is not a code error")
    return float(max(pairs))
