"""SNDR of a coherently sampled sine.

The record holds N samples of a sine that runs an integer number of periods (cycles) over the
record, with cycles and N coprime, so the whole signal falls in one FFT bin and no window is
needed. SNDR is the power in that bin against the power in every other bin but DC.
"""

import math

import numpy as np


class SndrError(ValueError):
    pass


def sndr_db(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise SndrError(f"a record of {samples.size} samples is too short for an SNDR")
    if not np.all(np.isfinite(samples)):
        raise SndrError("the record holds values that are not finite")
    n = samples.size
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < n / 2:
        raise SndrError(f"{cycles!r} cycles is not a bin of a {n}-sample record")
    if math.gcd(int(cycles), n) != 1:
        raise SndrError(f"{cycles} cycles and {n} samples are not coprime, so the sampling is not coherent")
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    if n % 2 == 0:
        # the Nyquist bin appears once in the two-sided spectrum, the others twice
        rest -= spectrum[-1] / 2
    if signal <= 0:
        raise SndrError("the record has no signal in its sine's bin")
    if rest <= signal * 1e-20:
        raise SndrError("the record has no noise or distortion above rounding; its SNDR is not finite")
    return 10 * math.log10(signal / rest)


def sine_inputs(count, cycles, amplitude):
    """Input of each conversion: a sine of `cycles` periods over `count` conversions, held through
    each conversion."""
    if math.gcd(cycles, count) != 1:
        raise SndrError(f"{cycles} cycles and {count} conversions are not coprime")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
