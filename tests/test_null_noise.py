import math

import numpy as np
import pytest

from dolmen import null_noise
from dolmen.measure import MeasureError

FREQ = np.geomspace(0.01, 1e9, 1101)
TAU = 7e-6
SLOW = (1.5 * null_noise.PERIOD, 525 * null_noise.PERIOD)


def test_white_noise_held_in_windows_is_kt_over_c_like():
    # a first-order loop holds S0/(4 tau) of white noise, whatever its windows
    s0 = 1e-15
    for tau in (TAU, 2 * TAU):
        loop = s0 / (1 + (2 * np.pi * FREQ * tau) ** 2)
        variance = null_noise.held_variance(FREQ, loop, tau, *SLOW, low=0.01)
        assert variance == pytest.approx(s0 / (4 * tau), rel=0.03)


def test_loop_without_breaks_follows_first_order():
    # K/f from f1 through 1/(1 + (w tau)^2) gives (K/2) ln(1 + 1/(2 pi f1 tau)^2)
    k = 1e-9
    window = 20e-6
    loop = k / FREQ / (1 + (2 * np.pi * FREQ * TAU) ** 2)
    variance = null_noise.held_variance(FREQ, loop, TAU, window, window, low=1e3)
    expected = k / 2 * math.log(1 + 1 / (2 * math.pi * 1e3 * TAU) ** 2)
    assert variance == pytest.approx(expected, rel=0.02)


def test_held_windows_take_out_flicker_noise_between_teeth():
    density = (1e-9 / FREQ + 2e-15) / (1 + (2 * np.pi * FREQ * TAU) ** 2)
    held = null_noise.held_variance(FREQ, density, TAU, *SLOW)
    loop = null_noise.held_variance(FREQ, density, TAU, SLOW[1], SLOW[1])
    assert held < 0.8 * loop


def test_gain_is_one_at_dc_and_repeats_at_the_conversion_rate():
    window, period = SLOW
    assert null_noise.held_gain_squared(0.0, TAU, window, period) == pytest.approx(1.0)
    assert null_noise.window_weight([10.0, 3e4], TAU, period, period) == pytest.approx([1.0, 1.0])
    tooth = null_noise.held_gain_squared(1 / period, TAU, window, period)
    between = null_noise.held_gain_squared(0.5 / period, TAU, window, period)
    assert tooth > 20 * between


def test_loop_tau_of_a_first_order_table():
    freq = np.geomspace(10, 1e8, 321)
    gain = 95 / np.sqrt(1 + (2 * np.pi * freq * TAU) ** 2)
    assert null_noise.loop_tau(freq, gain) == pytest.approx(TAU, rel=0.01)


def test_band_rms_of_white_noise():
    assert null_noise.band_rms(FREQ, np.full(FREQ.size, 4e-18), low=1e3) == pytest.approx(
        math.sqrt(4e-18 * (1e9 - 1e3)), rel=1e-3)


def test_input_noise_weights_terms():
    # slice terms go through the noise gain and the four-slice average, kT/C as it is
    assert null_noise.input_noise(10.0, 0.0, 0.0) == pytest.approx(6.0)
    assert null_noise.input_noise(0.0, 0.0, 10.0) == pytest.approx(6.0)
    assert null_noise.input_noise(0.0, 5.0, 0.0) == pytest.approx(5.0)
    assert null_noise.input_noise(10.0, 5.0, 10.0) == pytest.approx(math.sqrt(36 + 25 + 36))


def test_log_figures_takes_the_last_value():
    text = "ota_slice_uv = 1.5\nktc_uv = 2\nota_slice_uv = 3.25\n"
    assert null_noise.log_figures(text, ["ota_slice_uv", "ktc_uv"]) == {"ota_slice_uv": 3.25, "ktc_uv": 2.0}


@pytest.mark.parametrize("text", ["ktc_uv = 2\n", "ota_slice_uv = nan\nktc_uv = 2\n", "ota_slice_uv = x\nktc_uv = 2\n"])
def test_log_figures_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        null_noise.log_figures(text, ["ota_slice_uv", "ktc_uv"])


@pytest.mark.parametrize("freq, density", [
    ([1e3, 1e3, 1e4], [1e-15, 1e-15, 1e-15]),
    ([1e3, 1e4, 1e5], [1e-15, -1e-15, 1e-15]),
    ([1e3, 1e4, 1e5], [1e-15, float("nan"), 1e-15]),
    ([1e3, 1e4], [1e-15, 1e-15, 1e-15]),
    ([], []),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(MeasureError):
        null_noise.held_variance(freq, density, TAU, *SLOW, low=1e3)


@pytest.mark.parametrize("tau, window, period", [(0, 1e-6, 1e-4), (TAU, 2e-4, 1e-4), (TAU, 0, 1e-4)])
def test_bad_timing_fails(tau, window, period):
    with pytest.raises(MeasureError):
        null_noise.held_variance(FREQ, np.full(FREQ.size, 1e-15), tau, window, period)


def test_loop_gain_that_never_falls_fails():
    with pytest.raises(MeasureError):
        null_noise.loop_tau([10, 100, 1000], [95, 94, 93])


def test_missing_run_files_fail(tmp_path):
    (tmp_path / "run.log").write_text("ota_slice_uv = 20\nktc_uv = 5\nheld_gain = 95\n")
    with pytest.raises(MeasureError):
        null_noise.main(["null_noise", str(tmp_path)])
