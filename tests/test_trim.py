import math

import pytest

from unazca import trim

# a converter with +21 mV of input-referred offset and no other error
OFFSET = 0.021


def reading(vin):
    return round(1024 + (vin + OFFSET - 0.8) * 2048)


TRIM = reading(0.4)


def test_ideal_dout():
    assert trim.ideal_dout(0.4) == pytest.approx(204.8)
    assert trim.ideal_dout(0.8) == pytest.approx(1024)
    assert trim.ideal_dout(1.2) == pytest.approx(1843.2)


def test_offset_known_answer():
    assert TRIM == 248
    assert trim.offset_mv(TRIM) == pytest.approx((248 - 204.8) * 1000 / 2048)
    assert trim.offset_mv(TRIM) == pytest.approx(21.09375)
    assert trim.offset_mv(161) == pytest.approx(-21.38671875)


def test_trimmed_code_known_answer():
    assert trim.trimmed_code(1477, 248) == pytest.approx(768.125)
    assert trim.code_error_lsb(1477, 248, 1.0) == pytest.approx(0.125)


def test_code_error_scales_dout_steps_to_lsb():
    # eight dout steps are five lsb
    assert trim.code_error_lsb(1477 + 8, 248, 1.0) == pytest.approx(5.125)
    assert trim.code_error_lsb(1477 - 8, 248, 1.0) == pytest.approx(4.875)


def test_trimmed_codes_of_an_offset_converter():
    for vin in (0.41, 0.6, 0.8, 1.0, 1.19):
        assert trim.code_error_lsb(reading(vin), TRIM, vin) < 1


def test_integral_floats_are_codes():
    assert trim.code_error_lsb(1477.0, 248.0, 1.0) == pytest.approx(0.125)


def test_worst_of_pairs_in_both_orders():
    good, bad = (1477, 1.0), (1490, 1.0)
    assert trim.worst_code_error([bad, good], TRIM) == pytest.approx(trim.code_error_lsb(1490, TRIM, 1.0))
    assert trim.worst_code_error([good, bad], TRIM) == pytest.approx(8.25)


def test_worst_of_errors_in_both_orders():
    assert trim.worst_code_error([1.75, 0.25, 0.5]) == 1.75
    assert trim.worst_code_error([0.25, 0.5, 1.75]) == 1.75


@pytest.mark.parametrize("dout", [2048, -1, 1371.5, math.nan, math.inf, None, "1477", True])
def test_bad_dout_fails(dout):
    with pytest.raises(ValueError):
        trim.code_error_lsb(dout, TRIM, 1.0)


@pytest.mark.parametrize("value", [2048, -3, 247.5, math.nan, None, "248"])
def test_bad_trim_fails(value):
    with pytest.raises(ValueError):
        trim.trimmed_code(1477, value)
    with pytest.raises(ValueError):
        trim.offset_mv(value)


@pytest.mark.parametrize("vin", [math.nan, None, "1.0", 1.4, 0.2])
def test_bad_input_fails(vin):
    with pytest.raises(ValueError):
        trim.code_error_lsb(1477, TRIM, vin)


@pytest.mark.parametrize("pairs", [[], None, [(1477,)], [(1477, 1.0), None], [(1477, math.nan)], [(None, 1.0)]])
def test_bad_pairs_fail(pairs):
    with pytest.raises(ValueError):
        trim.worst_code_error(pairs, TRIM)


@pytest.mark.parametrize("errors", [[], [0.5, math.nan], [0.5, None], [-0.5], ["0.5"]])
def test_bad_errors_fail(errors):
    with pytest.raises(ValueError):
        trim.worst_code_error(errors)
