"""SNDR routine: known answers, a factor-of-2 amplitude error, garbled records."""

import math

import numpy as np
import pytest

from dolmen.sndr import SndrError, sine_inputs, sndr_db

N = 256
CYCLES = 13


def noise_outside_signal(n, cycles, rms, seed):
    """Gaussian noise with its DC and the sine's bin removed, scaled to exactly `rms`."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).normal(size=n))
    spectrum[0] = 0
    spectrum[cycles] = 0
    noise = np.fft.irfft(spectrum, n)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


@pytest.mark.parametrize("target", [40.0, 80.0, 95.0])
def test_known_sndr(target):
    amplitude = 0.4
    rms = amplitude / math.sqrt(2) / 10 ** (target / 20)
    record = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(N) / N) + noise_outside_signal(N, CYCLES, rms, 3)
    assert sndr_db(record, CYCLES) == pytest.approx(target, abs=0.1)


def test_dc_offset_is_not_noise():
    record = 0.4 * np.sin(2 * np.pi * CYCLES * np.arange(N) / N) + noise_outside_signal(N, CYCLES, 1e-4, 5)
    assert sndr_db(record + 0.01, CYCLES) == pytest.approx(sndr_db(record, CYCLES), abs=1e-9)


def test_half_amplitude_costs_six_db():
    noise = noise_outside_signal(N, CYCLES, 1e-4, 7)
    sine = np.sin(2 * np.pi * CYCLES * np.arange(N) / N)
    full = sndr_db(0.4 * sine + noise, CYCLES)
    half = sndr_db(0.2 * sine + noise, CYCLES)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.01)


def test_harmonic_counts_as_distortion():
    n = np.arange(N)
    record = 0.4 * np.sin(2 * np.pi * CYCLES * n / N) + 0.004 * np.sin(2 * np.pi * 3 * CYCLES * n / N)
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_wrong_bin_fails_to_find_the_sine():
    record = 0.4 * np.sin(2 * np.pi * CYCLES * np.arange(N) / N) + noise_outside_signal(N, CYCLES, 1e-4, 9)
    assert sndr_db(record, 11) < 0


@pytest.mark.parametrize("record, cycles", [
    (np.array([]), 13),
    (np.ones(8), 3),
    (np.full(N, np.nan), 13),
    (np.sin(np.arange(N)), 128),
    (np.sin(np.arange(N)), 0),
    (np.sin(np.arange(N)), 16),
    (np.zeros((16, 16)), 3),
])
def test_garbled_record_fails(record, cycles):
    with pytest.raises(SndrError):
        sndr_db(record, cycles)


def test_noiseless_record_fails():
    with pytest.raises(SndrError):
        sndr_db(np.sin(2 * np.pi * CYCLES * np.arange(N) / N), CYCLES)


def test_sine_inputs():
    values = sine_inputs(N, CYCLES, 0.4)
    assert values.max() == pytest.approx(0.4, rel=1e-3)
    assert values[0] == 0
    with pytest.raises(SndrError):
        sine_inputs(N, 16, 0.4)
