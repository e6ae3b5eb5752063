import math

import numpy as np
import pytest

from unazca import spectrum

SAMPLE_RATE = 50e3
SAMPLES = 4096
CYCLES = 83
LSB = 0.8 / 1024


def quantised(volts):
    return np.clip(np.floor((volts - 0.4) / LSB), 0, 1023).astype(int)


def tone(samples, cycles, amplitude, order=1):
    index = np.arange(samples)
    return amplitude * np.sin(order * (2 * np.pi * cycles * index / samples + 0.1))


def noisy_sine(snr_db, samples=16384, cycles=331, seed=1):
    amplitude = 0.4
    sigma = amplitude / math.sqrt(2) / 10 ** (snr_db / 20)
    noise = np.random.default_rng(seed).normal(0.0, sigma, samples)
    return 0.8 + tone(samples, cycles, amplitude), noise


def test_coherent_frequency_at_one_kilohertz():
    cycles, frequency = spectrum.coherent_frequency(SAMPLE_RATE, SAMPLES, 1e3)
    assert cycles == 83
    assert frequency == pytest.approx(1013.18, abs=0.005)


def test_coherent_frequency_tie_takes_the_lower_count():
    # 81 cycles lies 2 from both 79 and 83
    assert spectrum.coherent_frequency(4096, 4096, 81)[0] == 79


@pytest.mark.parametrize("arguments", [(50e3, 4096, 0), (50e3, 4096, 25e3), (50e3, 4096, -1e3), (0, 4096, 1e3),
                                       (50e3, 4096.0, 1e3), (50e3, True, 1e3), (50e3, 4096, math.nan),
                                       (50e3, 4096, "1000"), (None, 4096, 1e3)])
def test_coherent_frequency_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        spectrum.coherent_frequency(*arguments)


def test_sine_inputs_span_and_period():
    volts = spectrum.sine_inputs(SAMPLES, CYCLES, 0.4, 1.2)
    assert len(volts) == SAMPLES
    assert len(set(volts.tolist())) == SAMPLES
    assert volts.min() >= 0.4 and volts.max() <= 1.2
    assert volts.min() == pytest.approx(0.4, abs=1e-6)
    assert volts.max() == pytest.approx(1.2, abs=1e-6)
    assert np.mean(volts) == pytest.approx(0.8, abs=1e-12)
    assert np.argmax(np.abs(np.fft.rfft(volts - 0.8))) == CYCLES


def test_sine_inputs_default_to_the_input_range():
    assert np.array_equal(spectrum.sine_inputs(SAMPLES, CYCLES), spectrum.sine_inputs(SAMPLES, CYCLES, 0.4, 1.2))


@pytest.mark.parametrize("arguments", [(4096, 82, 0.4, 1.2), (4096, 2048, 0.4, 1.2), (4096, 0, 0.4, 1.2),
                                       (4096, 83, 1.2, 0.4), (4096, 83, 0.4, 0.4), (4096, 83.0, 0.4, 1.2),
                                       (4096, 83, 0.4, math.inf), (None, 83, 0.4, 1.2)])
def test_sine_inputs_reject_bad_arguments(arguments):
    with pytest.raises(ValueError):
        spectrum.sine_inputs(*arguments)


def test_ideal_ten_bit_quantiser():
    codes = quantised(spectrum.sine_inputs(SAMPLES, CYCLES))
    assert codes.min() == 0 and codes.max() == 1023
    found = spectrum.figures(codes, CYCLES)
    assert found.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert found.enob == pytest.approx(10, abs=0.05)
    assert spectrum.sndr_db(codes, CYCLES) == found.sndr_db


def test_integer_and_scaled_real_codes_agree():
    codes = quantised(spectrum.sine_inputs(SAMPLES, CYCLES))
    trimmed = (codes.tolist(), [(code - 205) * 5 / 8 for code in codes])
    assert spectrum.sndr_db(trimmed[1], CYCLES) == pytest.approx(spectrum.sndr_db(trimmed[0], CYCLES), abs=1e-9)


def test_sine_with_known_white_noise():
    signal, noise = noisy_sine(50)
    found = spectrum.figures(signal + noise, 331)
    assert found.sndr_db == pytest.approx(50, abs=0.2)
    assert found.snr_db == pytest.approx(50, abs=0.2)
    assert found.enob == pytest.approx((50 - 1.76) / 6.02, abs=0.04)


def test_doubled_noise_costs_six_decibels():
    signal, noise = noisy_sine(50)
    once = spectrum.sndr_db(signal + noise, 331)
    twice = spectrum.sndr_db(signal + 2 * noise, 331)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.02)


def test_halved_signal_costs_six_decibels():
    signal, noise = noisy_sine(50)
    half = 0.8 + (signal - 0.8) / 2
    assert spectrum.sndr_db(signal + noise, 331) - spectrum.sndr_db(half + noise, 331) == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("wrong", [81, 85, 166, 82, 1])
def test_wrong_signal_bin_is_caught(wrong):
    codes = quantised(spectrum.sine_inputs(SAMPLES, CYCLES))
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, wrong)


def test_harmonic_counts_in_sndr_and_not_in_snr():
    _, noise = noisy_sine(60, samples=SAMPLES, cycles=CYCLES)
    codes = 0.8 + tone(SAMPLES, CYCLES, 0.4) + tone(SAMPLES, CYCLES, 0.4 * 10 ** (-50 / 20), order=3) + noise
    found = spectrum.figures(codes, CYCLES)
    assert found.spur_bin == 3 * CYCLES
    assert found.sfdr_db == pytest.approx(50, abs=0.1)
    assert found.snr_db == pytest.approx(60, abs=0.2)
    assert found.sndr_db == pytest.approx(-10 * math.log10(1e-5 + 1e-6), abs=0.2)


def test_folded_harmonic_is_left_out_of_snr():
    cycles = 1013
    folded = 4096 - 7 * cycles % 4096
    assert folded == 1101
    clean = 0.8 + tone(SAMPLES, cycles, 0.4) + noisy_sine(60, samples=SAMPLES, cycles=cycles)[1]
    spur = tone(SAMPLES, cycles, 0.4 * 10 ** (-55 / 20), order=7)
    found = spectrum.figures(clean + spur, cycles)
    assert found.spur_bin == folded
    assert found.sfdr_db == pytest.approx(55, abs=0.1)
    assert found.snr_db == pytest.approx(spectrum.figures(clean, cycles).snr_db, abs=0.01)
    assert found.sndr_db < 55


def test_tone_at_nyquist_keeps_its_full_power():
    # (-1)^n carries a power of a^2, twice that of a sine of amplitude a
    level = 0.4 / math.sqrt(2) * 10 ** (-40 / 20)
    codes = 0.8 + tone(SAMPLES, CYCLES, 0.4) + level * (-1.0) ** np.arange(SAMPLES)
    found = spectrum.figures(codes, CYCLES)
    assert found.spur_bin == SAMPLES // 2
    assert found.sndr_db == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("levels, worst", [((-70, -65), 500), ((-65, -70), 300)])
def test_larger_spur_sets_sfdr_in_both_orders(levels, worst):
    index = np.arange(SAMPLES)
    codes = 0.8 + tone(SAMPLES, CYCLES, 0.4)
    for level, spur_bin in zip(levels, (300, 500)):
        codes = codes + 0.4 * 10 ** (level / 20) * np.cos(2 * np.pi * spur_bin * index / SAMPLES)
    found = spectrum.figures(codes + noisy_sine(80, samples=SAMPLES, cycles=CYCLES)[1], CYCLES)
    assert found.spur_bin == worst
    assert found.sfdr_db == pytest.approx(65, abs=0.05)


def test_spectrum_in_dbfs():
    bins, dbfs = spectrum.spectrum_dbfs(quantised(spectrum.sine_inputs(SAMPLES, CYCLES)), 1024)
    assert len(bins) == len(dbfs) == SAMPLES // 2
    assert bins[0] == 1 and bins[-1] == SAMPLES // 2
    assert dbfs[CYCLES - 1] == pytest.approx(0, abs=0.01)
    assert np.argmax(dbfs) == CYCLES - 1
    half = spectrum.spectrum_dbfs(0.8 + tone(SAMPLES, CYCLES, 0.2), 0.8)[1]
    assert half[CYCLES - 1] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("full_scale", [0, -1024, math.nan, None, "1024"])
def test_spectrum_rejects_bad_full_scale(full_scale):
    with pytest.raises(ValueError):
        spectrum.spectrum_dbfs(quantised(spectrum.sine_inputs(SAMPLES, CYCLES)), full_scale)


def bad_codes():
    good = quantised(spectrum.sine_inputs(SAMPLES, CYCLES)).tolist()
    with_nan, with_inf, with_text, with_none, with_flag = (list(good) for _ in range(5))
    with_nan[100] = math.nan
    with_inf[4000] = -math.inf
    with_text[7] = "512"
    with_none[0] = None
    with_flag[1] = True
    return {
        "missing": None,
        "empty": [],
        "short": good[:SAMPLES - 1],
        "nan": with_nan,
        "inf": with_inf,
        "text code": with_text,
        "none code": with_none,
        "flag code": with_flag,
        "strings": [str(code) for code in good],
        "string": "512\n" * SAMPLES,
        "number": 512,
        "table": np.array(good).reshape(2, -1),
        "constant": [512] * SAMPLES,
    }


@pytest.mark.parametrize("name", list(bad_codes()))
def test_bad_codes_fail(name):
    with pytest.raises(ValueError):
        spectrum.sndr_db(bad_codes()[name], CYCLES)


@pytest.mark.parametrize("cycles", [0, -83, 2048, 5000, 83.0, True, None, "83"])
def test_bad_signal_bin_fails(cycles):
    with pytest.raises(ValueError):
        spectrum.sndr_db(quantised(spectrum.sine_inputs(SAMPLES, CYCLES)), cycles)


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# model codes\n512\n 1023 \n0\n")
    assert spectrum.read_codes(path) == [512, 1023, 0]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "512\n51.2\n", "512\nx\n", "512\n\n513\n", "512 513\n"])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(OSError):
        spectrum.read_codes(tmp_path / "none.txt")
