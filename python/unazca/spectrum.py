"""Dynamic figures of a converter's codes for a coherently sampled sine.

Every figure is taken without a window from the one-sided power spectrum of the codes, after the
mean is removed. The signal is the single bin at the sine's cycle count, and every other bin from
the first up to and including Nyquist is noise and distortion. The codes may be in any unit, since
every figure is a ratio. Decibel figures are positive when the signal stands above what it is
compared with, and ENOB is in bits.
"""

import math
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

MIN_SAMPLES = 4096
HARMONICS = 9
INPUT_LOW = 0.4
INPUT_HIGH = 1.2


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    snr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    spur_bin: int


def _count(value, name, low):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} {value!r} is not an integer")
    if value < low:
        raise ValueError(f"{name} {value} is below {low}")
    return int(value)


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a finite number")
    return float(value)


def _is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_frequency(sample_rate, samples, target):
    """Prime cycle count nearest target, and the sine frequency that it gives.

    A prime count is odd and shares no factor with a power-of-two record, so every sample falls on
    its own phase. A tie goes to the lower count.
    """
    sample_rate = _real(sample_rate, "sample rate")
    samples = _count(samples, "samples", 8)
    target = _real(target, "target frequency")
    if sample_rate <= 0:
        raise ValueError(f"sample rate {sample_rate} is not positive")
    if not 0 < target < sample_rate / 2:
        raise ValueError(f"target {target} Hz is outside 0..{sample_rate / 2} Hz")

    wanted = target * samples / sample_rate
    for cycles in sorted(range(3, (samples + 1) // 2), key=lambda count: (abs(count - wanted), count)):
        if _is_prime(cycles) and math.gcd(cycles, samples) == 1:
            return cycles, cycles * sample_rate / samples
    raise ValueError(f"no prime cycle count below Nyquist for {samples} samples")


def sine_inputs(samples, cycles, low=INPUT_LOW, high=INPUT_HIGH):
    """The sine's values in volts, spanning low to high, over exactly cycles periods."""
    samples = _count(samples, "samples", 8)
    cycles = _count(cycles, "cycles", 1)
    low, high = _real(low, "low"), _real(high, "high")
    if not low < high:
        raise ValueError(f"low {low} V is not below high {high} V")
    if not cycles < samples / 2:
        raise ValueError(f"{cycles} cycles is not below Nyquist for {samples} samples")
    if math.gcd(cycles, samples) != 1:
        raise ValueError(f"{cycles} cycles shares a factor with {samples} samples, so samples repeat")

    # a phase of pi/(4N) keeps every sample off the mirror image of another about the peak,
    # so no two values are equal even though each phase occurs once
    index = np.arange(samples)
    phase = 2 * np.pi * cycles * index / samples + np.pi / (4 * samples)
    return (low + high) / 2 + (high - low) / 2 * np.sin(phase)


def _codes(codes):
    if codes is None:
        raise ValueError("no codes")
    if isinstance(codes, (str, bytes)):
        raise ValueError("codes are text, not a sequence of numbers")
    try:
        values = list(codes)
    except TypeError:
        raise ValueError(f"codes {codes!r} are not a sequence") from None
    if len(values) < MIN_SAMPLES:
        raise ValueError(f"{len(values)} codes, at least {MIN_SAMPLES} are needed")
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"code {index} ({value!r}) is not a finite number")
    return np.asarray(values, dtype=float)


def _power(codes):
    record = codes - np.mean(codes)
    spectrum = np.fft.rfft(record) / len(record)
    power = 2 * np.abs(spectrum) ** 2

    # the nyquist bin of an even record has no mirror image
    if len(record) % 2 == 0:
        power[-1] /= 2
    return power


def _folded(harmonic_cycles, samples):
    remainder = harmonic_cycles % samples
    return min(remainder, samples - remainder)


def figures(codes, cycles):
    """SNDR, SNR, SFDR and ENOB of codes holding exactly cycles periods of one sine."""
    codes = _codes(codes)
    samples = len(codes)
    cycles = _count(cycles, "cycles", 1)
    if not cycles < samples / 2:
        raise ValueError(f"signal bin {cycles} is not below Nyquist for {samples} codes")

    power = _power(codes)
    if not np.any(power > 0):
        raise ValueError("the codes are constant")
    signal = float(power[cycles])
    others = power.copy()
    others[cycles] = 0.0
    spur_bin = int(np.argmax(others))
    if others[spur_bin] >= signal:
        raise ValueError(f"bin {spur_bin} holds more power than the signal bin {cycles}, so the "
                         f"codes are no coherent sine of {cycles} cycles")

    distortion = float(np.sum(others))
    harmonic_bins = {_folded(order * cycles, samples) for order in range(2, HARMONICS + 1)} - {0, cycles}
    noise = others.copy()
    noise[list(harmonic_bins)] = 0.0
    noise = float(np.sum(noise))
    if distortion <= 0 or noise <= 0:
        raise ValueError("the codes hold no noise or distortion to measure")

    sndr = 10 * math.log10(signal / distortion)
    return Figures(sndr_db=sndr,
                   snr_db=10 * math.log10(signal / noise),
                   sfdr_db=10 * math.log10(signal / float(others[spur_bin])),
                   enob=(sndr - 1.76) / 6.02,
                   signal_bin=cycles,
                   spur_bin=spur_bin)


def sndr_db(codes, cycles):
    return figures(codes, cycles).sndr_db


def spectrum_dbfs(codes, full_scale):
    """Power in each bin from 1 to Nyquist, in dB against a sine spanning full_scale peak to peak."""
    codes = _codes(codes)
    full_scale = _real(full_scale, "full scale")
    if full_scale <= 0:
        raise ValueError(f"full scale {full_scale} is not positive")
    power = _power(codes)[1:]
    reference = (full_scale / 2) ** 2 / 2
    floor = np.finfo(float).tiny
    return np.arange(1, len(power) + 1), 10 * np.log10(np.maximum(power, floor) / reference)


def read_codes(path):
    """Codes from a text file of one integer a line. Lines starting with # are comments."""
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("#"):
            continue
        try:
            codes.append(int(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: {line!r} is not an integer code") from None
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return codes
